# ----------------------------------------------------------------------------
# model.tcl  envelope model fitted to the transistors and compared
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools measure.tcl]
source [file join $root tools runs.tcl]
source [file join $root tools envelope_fit.tcl]
source [file join $root benches stack_nodes.tcl]

set f0            2.44e9
set cycles        450
set measured      20
set spacing       150
set source        50.0
set code          8
set levels        {-24 -14 -9 -6 -3 -1 1 3}
set supplies      {2.4 3.6}
set supply_drives {-1 -6}
set codes         {0 15}
set osdi          [file join $root build model kelstack_env.osdi]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VBAT} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
if {![file readable $osdi]} {
    puts stderr "model: no compiled model $osdi (make build/model/kelstack_env.osdi)"
    exit 1
}
set folder $env(SIGNOFF_DIR)
set vbat   $env(SIGNOFF_VBAT)
cd $folder

set saved [concat [list v(rf_out) v(rf_source)] [dict keys $gate_tails]]
set envelope_fit::vbat_ref $vbat
set envelope_fit::code_ref $code

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

set points {}
foreach drive $levels {
    lappend points [list $drive $vbat $code]
}

# One drive at each other battery. -1 dBm at 2.4 V sits on the saturated top
# and sets the knee, and -6 dBm at 3.6 V sits on the bend and ties the Rapp
# corner to the ceiling. -1 dBm at both left the smoothness and the bias
# exponent loosely fitted, and 3 dBm at 2.4 V needs twice the carrier for g3
# to settle at ss_cold.
foreach supply $supplies drive $supply_drives {
    if {abs($supply - $vbat) > 1e-6} {
        lappend points [list $drive $supply $code]
    }
}
foreach trim $codes {
    lappend points [list [lindex $levels 0] $vbat $trim]
}

set names {}
set index 0

# KLU gives the same waveforms as ngspice's default solver to the printed
# digits and takes about a third less time on these decks.
foreach point $points {
    lassign $point drive supply trim
    set name point$index
    set options [dict create folder $folder f0 $f0 cycles $cycles code $trim high 1 source $source \
        saved $saved solver klu]
    if {abs($supply - $vbat) > 1e-6} {
        dict set options vbat $supply
    }
    runs::write_deck $name "kelstack model run $name at $drive dBm, $supply V, code $trim" $drive $options
    lappend names $name
    incr index
}
set broken [runs::run_all $folder $names 8]
if {[llength $broken]} {
    puts "model: [join $broken {; }]"
    exit 1
}

# ----------------------------------------------------------------------------
# Amplitude, phase and settling of each run
# ----------------------------------------------------------------------------

set sweep {}
set offset 0.0
set offset_where ""
foreach name $names point $points {
    lassign $point drive supply trim
    set table [measure::read_table [file join $folder $name.txt]]
    set times [measure::column $table time]
    set stop [lindex $times end]
    lassign [measure::harmonic $times [measure::column $table v(rf_out)] $f0 1 $measured] amplitude phase
    lassign [measure::harmonic $times [measure::column $table v(rf_source)] $f0 1 $measured] source_amplitude reference
    lassign [measure::worst_residual $table $gate_tails $stop [expr {$measured / $f0}] \
        [expr {$spacing / $f0}]] remainder gate
    if {$offset_where eq "" || $remainder > $offset} {
        set offset $remainder
        set offset_where "$gate in $name"
    }
    set pout [measure::dbm [expr {$amplitude * $amplitude / 100.0}]]
    lappend sweep [list $drive $supply $trim $pout [envelope_fit::wrap [expr {$phase - $reference}]]]
}

# phases kept within half a turn of the lowest main drive
set anchor [lindex $sweep 0 4]
set unwrapped {}
foreach row $sweep {
    lset row 4 [format %.4f [expr {$anchor + [envelope_fit::wrap [expr {[lindex $row 4] - $anchor}]]}]]
    lset row 3 [format %.4f [lindex $row 3]]
    lappend unwrapped $row
}
envelope_fit::write_sweep [file join $folder model_sweep.txt] $unwrapped

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

if {[catch {
    set sweep [envelope_fit::read_sweep [file join $folder model_sweep.txt]]
    set fitted [envelope_fit::fit $sweep $levels]
} message]} {
    puts "model: the fit failed: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Fitted model in ngspice
# ----------------------------------------------------------------------------
# Every sweep point is one instance with fixed inputs, so one operating
# point gives the whole curve. The input is real, so the output's angle is
# the phase against the source.

set deck [open [file join $folder model_check.sp] w]
puts $deck "kelstack envelope model at the sweep points"
puts $deck [envelope_fit::card envelope $fitted]
set index 0
foreach point $sweep {
    lassign $point drive supply trim
    puts $deck "vi$index i$index 0 [format %.10g [envelope_fit::amplitude $drive]]"
    puts $deck "vq$index q$index 0 0"
    puts $deck "vb$index b$index 0 $supply"
    puts $deck "vc$index c$index 0 $trim"
    puts $deck "nenv$index i$index q$index b$index c$index oi$index oq$index envelope"
    puts $deck "rli$index oi$index 0 50"
    puts $deck "rlq$index oq$index 0 50"
    incr index
}
puts $deck ".control"
puts $deck "pre_osdi $osdi"
puts $deck "op"
for {set point 0} {$point < $index} {incr point} {
    puts $deck "print v(oi$point) v(oq$point)"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

if {[catch {exec ngspice -b [file join $folder model_check.sp] 2>@1} text]} {
    puts "model: ngspice failed on the fitted model: [lindex [split $text \n] end]"
    exit 1
}
set stream [open [file join $folder model_check.log] w]
puts $stream $text
close $stream
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
        puts "model: ngspice on the fitted model: [string trim $line]"
        exit 1
    }
    if {[regexp {^\s*v\(o([iq])(\d+)\)\s*=\s*(\S+)} $line -> part point value]} {
        set found($part,$point) $value
    }
}

set model {}
set worst_db 0.0
set worst_deg 0.0
set index 0
foreach point $sweep {
    lassign $point drive supply trim
    foreach part {i q} {
        if {![info exists found($part,$index)]} {
            puts "model: ngspice printed no output $part of sweep point $index"
            exit 1
        }
    }
    set magnitude [expr {hypot($found(i,$index), $found(q,$index))}]
    set angle [expr {atan2($found(q,$index), $found(i,$index)) * 180.0 / acos(-1.0)}]
    set angle [expr {$anchor + [envelope_fit::wrap [expr {$angle - $anchor}]]}]
    lappend model [list [envelope_fit::level $magnitude] $angle]

    lassign [envelope_fit::response $fitted [envelope_fit::amplitude $drive] $supply $trim] expected phase
    set worst_db [expr {max($worst_db, abs([envelope_fit::level $magnitude] - [envelope_fit::level $expected]))}]
    set worst_deg [expr {max($worst_deg, abs([envelope_fit::wrap [expr {$angle - $phase}]]))}]
    incr index
}

# The compiled model must give what the fit assumed, or its figures would
# describe another model.
if {$worst_db > 0.01 || $worst_deg > 0.1} {
    puts "model: the compiled model differs from the fitted equations by [format %.3f $worst_db] dB, [format %.3f $worst_deg] deg"
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set curves [open [file join $folder am_curves.txt] w]
puts $curves "drive_dbm transistor_pout_dbm transistor_phase_deg model_pout_dbm model_phase_deg"
set transistor_out {}
set model_out {}
set model_phase {}
foreach point $sweep result $model {
    lassign $point drive supply trim pout phase
    lassign $result model_pout model_angle
    puts [format "drive %6.2f dBm, %.1f V, code %2d: transistors %7.3f dBm %8.2f deg, model %7.3f dBm %8.2f deg" \
        $drive $supply [expr {int($trim)}] $pout $phase $model_pout $model_angle]
    if {abs($supply - $vbat) < 1e-6 && $trim == $code} {
        lappend transistor_out $pout
        lappend model_out $model_pout
        lappend model_phase $model_angle
        puts $curves [format "%.2f %.4f %.4f %.4f %.4f" $drive $pout $phase $model_pout $model_angle]
    }
}
close $curves

if {[catch {
    set transistors [measure::compression $levels $transistor_out 3.0]
    set compressed [measure::compression $levels $model_out 3.0]
} message]} {
    puts "model: $message"
    exit 1
}
set am_pm [expr {[measure::between $model_phase [dict get $compressed below] [dict get $compressed fraction]] \
    - [lindex $model_phase 0]}]

puts "pout_3db_error_db = [format %.4f [expr {abs([dict get $compressed output] - [dict get $transistors output])}]]"
puts "transistor_pout_3db_dbm = [format %.4f [dict get $transistors output]]"
puts "model_pout_3db_dbm = [format %.4f [dict get $compressed output]]"
puts "model_drive_3db_dbm = [format %.4f [dict get $compressed level]]"
puts "model_gain_db = [format %.4f [dict get $compressed small]]"
puts "model_am_pm_3db_deg = [format %.4f $am_pm]"
foreach name $envelope_fit::names {
    puts "$name = [format %.6g [dict get $fitted $name]]"
}
puts "fit_rms_db = [format %.4f [dict get $fitted rms_db]]"
puts "fit_rms_deg = [format %.4f [dict get $fitted rms_deg]]"
puts "gate_offset_mv = [format %.3f [expr {$offset * 1e3}]]"
puts "largest gate offset still to settle: $offset_where"
