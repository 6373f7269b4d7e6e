# ----------------------------------------------------------------------------
# envelope_records.tcl  long GFSK and OFDM records through the fitted model
# ----------------------------------------------------------------------------
# Usage: tclsh tools/envelope_records.tcl MODEL_LOG FOLDER
# MODEL_LOG is the output of the model bench at one corner, which holds the
# fitted parameters and the model's compression drive.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here envelope_fit.tcl]
source [file join $here envelope.tcl]

set osdi [file join $root build model kelstack_env.osdi]
set vbat 3.0
set code 8

# GFSK at 1 Mbit/s, 8 samples a symbol
set gfsk_symbols    10000
set gfsk_oversample 8
set gfsk_rate       8e6
set gfsk_drive      0.0
set gfsk_seed       1

# OFDM, 64 QPSK subcarriers 7.8125 kHz apart, 4 MHz sampling
set ofdm_symbols    100
set ofdm_carriers   64
set ofdm_size       512
set ofdm_prefix     128
set ofdm_taper      32
set ofdm_rate       4e6
set ofdm_seed       2

# adjacent channels
set channel         1e6
set spectrum_points 1024

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/envelope_records.tcl MODEL_LOG FOLDER"
    exit 2
}
lassign $argv source_log folder
set folder [file normalize $folder]
file mkdir $folder
if {![file readable $osdi]} {
    puts stderr "records: no compiled model $osdi"
    exit 1
}

# ----------------------------------------------------------------------------
# Fitted parameters
# ----------------------------------------------------------------------------

if {![file readable $source_log]} {
    puts stderr "records: no model bench output $source_log"
    exit 1
}
set stream [open $source_log r]
set text [read $stream]
close $stream
set fitted [dict create]
foreach name [concat $envelope_fit::names model_drive_3db_dbm model_pout_3db_dbm pout_3db_error_db] {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || [catch {envelope_fit::number $value $name}]} {
        puts stderr "records: $source_log gives no figure $name"
        exit 1
    }
    dict set fitted $name $value
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc write_record {name record amplitude step fitted} {
    global folder osdi vbat code
    set stream [open [file join $folder $name.sp] w]
    puts $stream "kelstack envelope record $name"
    puts $stream [envelope_fit::card envelope $fitted]
    foreach source {vi vq} node {in_i in_q} part {0 1} {
        puts -nonewline $stream "$source $node 0 pwl("
        set index 0
        foreach sample $record {
            if {$index % 6 == 0} {
                puts -nonewline $stream "\n+"
            }
            puts -nonewline $stream [format " %.9e %.7e" [expr {$index * $step}] \
                [expr {$amplitude * [lindex $sample $part]}]]
            incr index
        }
        puts $stream " )"
    }
    puts $stream "vb vbat 0 $vbat"
    puts $stream "vc code 0 $code"
    puts $stream "nenv in_i in_q vbat code out_i out_q envelope"
    puts $stream "rli out_i 0 50"
    puts $stream "rlq out_q 0 50"
    puts $stream ".control"
    puts $stream "pre_osdi $osdi"
    puts $stream "tran $step [expr {([llength $record] - 1) * $step}] 0 $step"
    puts $stream "linearize v(in_i) v(in_q) v(out_i) v(out_q)"
    puts $stream "set wr_singlescale"
    puts $stream "set wr_vecnames"
    puts $stream "wrdata $name.txt v(in_i) v(in_q) v(out_i) v(out_q)"
    puts $stream ".endc"
    puts $stream ".end"
    close $stream
}

# Output and input records on the sample grid, checked against the grid
proc read_record {name count step} {
    global folder
    set table [measure::read_table [file join $folder $name.txt]]
    set times [measure::column $table time]
    if {[llength $times] != $count} {
        error "$name: ngspice gave [llength $times] points for $count samples"
    }
    if {abs([lindex $times end] - ($count - 1) * $step) > 1e-3 * $step} {
        error "$name: the record ends at [lindex $times end] s, not on the sample grid"
    }
    set input [lmap a [measure::column $table v(in_i)] b [measure::column $table v(in_q)] {list $a $b}]
    set output [lmap a [measure::column $table v(out_i)] b [measure::column $table v(out_q)] {list $a $b}]
    return [list $input $output]
}

proc dbm_of {record} {
    return [expr {10.0 * log10([envelope::power $record] / 100.0 / 1e-3)}]
}

lassign [envelope::gfsk $gfsk_symbols $gfsk_oversample 0.5 0.5 $gfsk_seed] gfsk gfsk_phases
set gfsk_amplitude [envelope_fit::amplitude $gfsk_drive]
write_record gfsk $gfsk $gfsk_amplitude [expr {1.0 / $gfsk_rate}] $fitted

lassign [envelope::ofdm $ofdm_symbols $ofdm_carriers $ofdm_size $ofdm_prefix $ofdm_taper $ofdm_seed] ofdm sent bins
set papr [envelope::papr $ofdm]
set ofdm_drive [expr {[dict get $fitted model_drive_3db_dbm] - $papr}]
write_record ofdm $ofdm [envelope_fit::amplitude $ofdm_drive] [expr {1.0 / $ofdm_rate}] $fitted

cd $folder
set pipes {}
foreach name {gfsk ofdm} {
    lappend pipes $name [open |[list ngspice -b $name.sp 2>@1] r]
}
set failed 0
foreach {name pipe} $pipes {
    set log [read $pipe]
    set stream [open $name.log w]
    puts $stream $log
    close $stream
    if {[catch {close $pipe} message] || [regexp -nocase -line {^\s*(error|fatal)\b} $log]} {
        puts "records: ngspice failed on $name, see [file join $folder $name.log]"
        set failed 1
    }
}
if {$failed} {
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {
    lassign [read_record gfsk [llength $gfsk] [expr {1.0 / $gfsk_rate}]] input output
    set spectrum_in [envelope::spectrum $input $gfsk_rate $spectrum_points]
    set spectrum_out [envelope::spectrum $output $gfsk_rate $spectrum_points]
    set gfsk_figures [dict create \
        gfsk_drive_dbm       [dbm_of $input] \
        gfsk_pout_dbm        [dbm_of $output] \
        gfsk_phase_error_deg [envelope::phase_error $output $gfsk_phases] \
        gfsk_input_phase_error_deg [envelope::phase_error $input $gfsk_phases]]
    foreach offset {1e6 2e6} {
        set mhz [expr {int($offset / 1e6)}]
        lassign [envelope::acpr $spectrum_out $channel $offset] lower upper
        dict set gfsk_figures gfsk_acpr_${mhz}mhz_db [expr {max($lower, $upper)}]
        lassign [envelope::acpr $spectrum_in $channel $offset] lower upper
        dict set gfsk_figures gfsk_input_acpr_${mhz}mhz_db [expr {max($lower, $upper)}]
    }

    lassign [read_record ofdm [llength $ofdm] [expr {1.0 / $ofdm_rate}]] input output
    set reference [concat {*}$sent]
    set spectrum_in [envelope::spectrum $input $ofdm_rate $spectrum_points]
    set spectrum_out [envelope::spectrum $output $ofdm_rate $spectrum_points]
    lassign [envelope::acpr $spectrum_out $channel $channel] lower upper
    set ofdm_acpr [expr {max($lower, $upper)}]
    lassign [envelope::acpr $spectrum_in $channel $channel] lower upper
    set ofdm_figures [dict create \
        ofdm_papr_db         $papr \
        ofdm_drive_dbm       [dbm_of $input] \
        ofdm_peak_drive_dbm  [expr {[dbm_of $input] + [envelope::papr $input]}] \
        ofdm_pout_dbm        [dbm_of $output] \
        ofdm_output_papr_db  [envelope::papr $output] \
        ofdm_evm_pct         [envelope::evm [envelope::demodulate $output $ofdm_size $ofdm_prefix $bins] $reference] \
        ofdm_input_evm_pct   [envelope::evm [envelope::demodulate $input $ofdm_size $ofdm_prefix $bins] $reference] \
        ofdm_acpr_1mhz_db    $ofdm_acpr \
        ofdm_input_acpr_1mhz_db [expr {max($lower, $upper)}]]
} message]} {
    puts "records: $message"
    exit 1
}

set results [open [file join $folder records.txt] w]
foreach {name value} [concat [list model_drive_3db_dbm [dict get $fitted model_drive_3db_dbm]] $gfsk_figures $ofdm_figures] {
    set line "$name = [format %.4f $value]"
    puts $line
    puts $results $line
}
close $results
