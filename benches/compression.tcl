# ----------------------------------------------------------------------------
# compression.tcl  3 dB compression, PAE and stress over eight drives
# ----------------------------------------------------------------------------
# Eight drive levels run side by side, one ngspice process each, from the
# powered-up operating point. One more run at 3 dB beyond the compression
# drive gives the saturated stress. Each carrier runs until the gate biases
# have settled; the remainder still to settle is printed as gate_offset_mv.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools measure.tcl]
source [file join $root tools runs.tcl]
source [file join $here stack_nodes.tcl]

set f0        2.44e9
set cycles    450
set measured  20
set spacing   150
set load      50.0
set source    50.0
set code      8
set driver    i(v.xcore.xloops.vdriver)
set levels    {-24 -14 -9 -6 -3 -1 1 3}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VBAT SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "compression: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vbat   $env(SIGNOFF_VBAT)
set vdd    $env(SIGNOFF_VDD)
set high   1
if {[info exists env(SIGNOFF_HIGH)]} {
    set high $env(SIGNOFF_HIGH)
}
if {![string is double -strict $high] || ($high != 0 && $high != 1)} {
    puts stderr "compression: the setting is 1 (high) or 0 (low), not '$high'"
    exit 1
}
set high [expr {int($high)}]
cd $folder

# The low setting has about 8 dB less gain, so its sweep starts 6 dB higher.
# Its strongest drives pump the driver input and g1 through a fast tail
# that the slow-tail estimate reads six times over at 450 cycles, so its
# carrier runs 750.
if {!$high} {
    set levels {-18 -8 -3 0 3 5 7 9}
    set cycles 750
}

set saved [concat [list v(rf_out) i(vbat) i(vcore) $driver] [dict keys $gate_tails]]
dict for {device nodes} $stress_devices {
    foreach node $nodes {
        if {$node ne "0" && $node ni $saved} {
            lappend saved $node
        }
    }
}

# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

proc write_deck {name drive} {
    global f0 cycles code high saved
    runs::write_deck $name "kelstack compression run $name at $drive dBm" $drive \
        [dict create folder $::folder f0 $f0 cycles $cycles code $code high $high source $::source saved $saved]
}

# Runs the decks side by side and fails on any ngspice error
proc run_all {names} {
    set broken [runs::run_all $::folder $names]
    if {[llength $broken]} {
        puts "compression: [join $broken {; }]"
        exit 1
    }
}

# Output, supply and stress figures of one run, as a dict
proc figures {name drive} {
    global f0 measured spacing load vbat vdd gate_tails driver
    set table [measure::read_table [file join $::folder $name.txt]]
    set times [measure::column $table time]
    set stop  [lindex $times end]
    set start [expr {$stop - $measured / $f0}]
    set output [measure::column $table v(rf_out)]

    lassign [measure::harmonic $times $output $f0 1 $measured] first
    lassign [measure::harmonic $times $output $f0 2 $measured] second
    set pout [expr {$first * $first / (2.0 * $load)}]
    set battery [expr {-[measure::mean $times [measure::column $table i(vbat)] $start $stop]}]
    set core    [expr {-[measure::mean $times [measure::column $table i(vcore)] $start $stop]}]
    set inverter [expr {[measure::mean $times [measure::column $table $driver] $start $stop]}]
    set pdc [expr {$vbat * $battery + $vdd * $core}]

    lassign [measure::worst_residual $table $gate_tails $stop [expr {$measured / $f0}] \
        [expr {$spacing / $f0}]] offset worst

    set result [dict create pout_dbm [measure::dbm $pout] pdc_mw [expr {$pdc * 1e3}] \
        pae_pct [measure::pae $pout [measure::watts $drive] $pdc] driver_ma [expr {$inverter * 1e3}] \
        h2_dbc [expr {20.0 * log10($second / $first)}] table $table start $start stop $stop \
        offset_mv [expr {$offset * 1e3}] offset_gate $worst]
    return $result
}

# ----------------------------------------------------------------------------
# Eight drive levels
# ----------------------------------------------------------------------------

set names {}
set index 0
foreach drive $levels {
    lappend names level$index
    write_deck level$index $drive
    incr index
}
run_all $names

set outputs {}
set pae {}
set pdc {}
set h2 {}
set drivers {}
set offsets {}
foreach name $names drive $levels {
    set found [figures $name $drive]
    lappend offsets [list $name [dict get $found offset_mv] [dict get $found offset_gate]]
    lappend outputs [dict get $found pout_dbm]
    lappend pae [dict get $found pae_pct]
    lappend pdc [dict get $found pdc_mw]
    lappend h2 [dict get $found h2_dbc]
    lappend drivers [dict get $found driver_ma]
    puts [format "drive %6.2f dBm: pout %7.3f dBm, PAE %6.2f %%, PDC %7.3f mW, H2 %7.2f dBc, driver %6.3f mA" \
        $drive [dict get $found pout_dbm] [dict get $found pae_pct] [dict get $found pdc_mw] \
        [dict get $found h2_dbc] [dict get $found driver_ma]]
}

set point [measure::compression $levels $outputs 3.0]
set below [dict get $point below]
set fraction [dict get $point fraction]
puts "gain_small_db = [format %.4f [dict get $point small]]"
puts "drive_3db_dbm = [format %.4f [dict get $point level]]"
puts "pout_3db_dbm = [format %.4f [dict get $point output]]"
puts "pae_3db_pct = [format %.4f [measure::between $pae $below $fraction]]"
puts "pdc_3db_mw = [format %.4f [measure::between $pdc $below $fraction]]"
puts "h2_dbc = [format %.4f [measure::between $h2 $below $fraction]]"
puts "driver_small_ma = [format %.4f [lindex $drivers 0]]"
puts "driver_3db_ma = [format %.4f [measure::between $drivers $below $fraction]]"

# ----------------------------------------------------------------------------
# Saturation
# ----------------------------------------------------------------------------

set drive [expr {[dict get $point level] + 3.0}]
write_deck saturation $drive
run_all saturation
set found [figures saturation $drive]
lappend offsets [list saturation [dict get $found offset_mv] [dict get $found offset_gate]]
lassign [lindex [lsort -real -decreasing -index 1 $offsets] 0] run offset gate
puts "gate_offset_mv = [format %.3f $offset]"
puts "largest gate offset still to settle: $gate in $run"
set table [dict get $found table]
set times [measure::column $table time]
set start [dict get $found start]
set stop  [dict get $found stop]

set peaks [measure::terminal_peaks $table $stress_devices $start $stop]
lassign [measure::worst $peaks] pair peak
puts "vpeak_sat_v = [format %.4f $peak]"
puts "m1_vdg_sat_v = [format %.4f [dict get $peaks m1_dg]]"
puts "worst pair at saturation ([format %.2f $drive] dBm): $pair"

set swings {}
set phases {}
dict for {device values} [measure::fundamentals $table $stack_devices $f0 $measured] {
    lassign $values vds_amplitude vds_phase vgs_amplitude
    lappend swings $vds_amplitude
    lappend phases $vds_phase
    puts "${device}_vds_fund_v = [format %.4f $vds_amplitude]"
    puts "${device}_vgs_fund_v = [format %.4f $vgs_amplitude]"
    puts "${device}_vds_phase_deg = [format %.2f $vds_phase]"
}
puts "swing_spread_pct = [format %.4f [measure::spread $swings]]"
puts "vds_phase_spread_deg = [format %.2f [measure::phase_spread $phases]]"
