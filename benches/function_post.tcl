# ----------------------------------------------------------------------------
# function_post.tcl  output power and stress of the function bench
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]
source [file join $here stack_nodes.tcl]

set f0      2.44e9
set cycles  20
set spacing 150
set load    50.0

set stream [open [file join $env(SIGNOFF_DIR) function_settings.txt] r]
set settings [dict create {*}[read $stream]]
close $stream
set code      [measure::number [dict get $settings code] code]
set code_low  [measure::number [dict get $settings code_low] code_low]
set t_mode    [measure::number [dict get $settings t_mode] t_mode]
set t_carrier [measure::number [dict get $settings t_carrier] t_carrier]
set t_stop    [measure::number [dict get $settings t_stop] t_stop]

# Only the windows of the settled estimate are kept, so that a long carrier
# does not fill the memory
set from [expr {$t_stop - (2 * $spacing + $cycles + 10) / $f0}]
set table [measure::read_table [file join $env(SIGNOFF_DIR) function.txt] $from]
set times [measure::column $table time]
set stop  [lindex $times end]
set start [expr {$stop - $cycles / $f0}]

# output power after the match
lassign [measure::harmonic $times [measure::column $table v(rf_out)] $f0 1 $cycles] amplitude
set pout [expr {$amplitude * $amplitude / (2.0 * $load)}]
puts "pout_dbm = [format %.4f [measure::dbm $pout]]"

# supply currents over the same cycles
set battery [expr {-[measure::mean $times [measure::column $table i(vbat)] $start $stop]}]
set core    [expr {-[measure::mean $times [measure::column $table i(vcore)] $start $stop]}]
puts "ibat_ma = [format %.4f [expr {$battery * 1e3}]]"
puts "idd_ma = [format %.4f [expr {$core * 1e3}]]"

# bias still to settle under the carrier
set worst ""
dict for {gate tau} $gate_tails {
    set values [measure::column $table $gate]
    set left [measure::residual $times $values $stop [expr {$cycles / $f0}] [expr {$spacing / $f0}] $tau]
    puts "$gate over the last $cycles cycles: mean [format %.5f [measure::mean $times $values $start $stop]] V, [format %.3f [expr {$left * 1e3}]] mV still to settle"
    if {$worst eq "" || $left > $offset} {
        set offset $left
        set worst $gate
    }
}
puts "gate_offset_mv = [format %.3f [expr {$offset * 1e3}]]"
puts "largest gate offset still to settle: $worst"

# swing and phase of each device
set swings {}
set phases {}
dict for {device values} [measure::fundamentals $table $stack_devices $f0 $cycles] {
    lassign $values amplitude phase
    lappend swings $amplitude
    lappend phases $phase
    puts "${device}_vds_fund_v = [format %.4f $amplitude]"
    puts "${device}_vds_phase_deg = [format %.2f $phase]"
}
puts "swing_spread_pct = [format %.4f [measure::spread $swings]]"
puts "vds_phase_spread_deg = [format %.2f [measure::phase_spread $phases]]"

# worst terminal pair of the stack
lassign [measure::worst [measure::terminal_peaks $table $stack_devices $start $stop]] pair peak
puts "vpeak_v = [format %.4f $peak]"
puts "worst pair at the rated drive: $pair"

# ----------------------------------------------------------------------------
# Control block
# ----------------------------------------------------------------------------
# A failed check fails the bench once every figure is printed, because the
# figures above then stand on a power-up that the radio would not make.

set failures {}
if {![info exists env(SIGNOFF_VDD)]} {
    puts "SIGNOFF_VDD is not set, so the control pins can't be read"
    exit 1
}
set half [expr {[measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD] / 2.0}]

set control [measure::read_table [file join $env(SIGNOFF_DIR) function_control.txt]]
set times [measure::column $control time]

# pd release
set pd [measure::column $control v(pd_ctrl)]
if {[lindex $pd 0] < $half} {
    lappend failures "pd was not asserted at the start of the run"
}
set release [measure::crossing $times $pd $half -1]
if {$release eq ""} {
    lappend failures "pd was never released"
} else {
    puts "pd_release_us = [format %.4f [expr {$release * 1e6}]]"
}
if {[lindex [measure::range_from $times $pd $t_carrier] 1] > $half} {
    lappend failures "pd was asserted during the carrier"
}

# ready in the low setting, cleared by the change to the high setting, and
# ready again before the carrier
set ready [measure::column $control v(ready_ctrl)]
set high  [measure::column $control v(high_ctrl)]
set first [measure::crossing $times $ready $half 1]
if {$first eq "" || $first >= $t_mode} {
    lappend failures "ready did not rise in the low setting before the mode change"
} else {
    puts "ready_us = [format %.4f [expr {$first * 1e6}]]"
}
if {[measure::at $times $high [expr {$t_mode - 10e-9}]] >= $half} {
    lappend failures "the amplifier was not in the low setting before the mode change"
}
set switched [measure::crossing $times $high $half 1]
if {$switched eq "" || $switched < $t_mode || $switched >= $t_carrier} {
    lappend failures "high did not rise between the mode change and the carrier"
} else {
    puts "mode_switch_us = [format %.4f [expr {($switched - $t_mode) * 1e6}]]"
    lassign [measure::range_from $times $ready $switched] ready_low
    if {$ready_low >= $half} {
        lappend failures "ready stayed high through the mode change"
    }
    set again ""
    foreach time $times value $ready {
        if {$time > $switched && $value >= $half && $again eq ""} {
            set again $time
        }
    }
    if {$again eq "" || $again >= $t_carrier} {
        lappend failures "ready did not rise again before the carrier"
    } else {
        puts "mode_ready_us = [format %.4f [expr {($again - $t_mode) * 1e6}]]"
    }
}
if {[lindex [measure::range_from $times $high $t_carrier] 0] < $half} {
    lappend failures "high was low during the carrier"
}
if {[lindex [measure::range_from $times $ready $t_carrier] 0] < $half} {
    lappend failures "ready was low during the carrier"
}

# low setting's code on the pins before the mode change
set read 0
foreach bit {3 2 1 0} {
    set values [measure::column $control v(trim${bit}_ctrl)]
    if {[measure::at $times $values [expr {$t_mode - 10e-9}]] > $half} {
        incr read [expr {1 << $bit}]
    }
}
puts "trim_code_low = $read"
if {$read != $code_low} {
    lappend failures "the trim pins read code $read in the low setting, not the code $code_low that was written"
}

# trim code on the pins under the carrier
set read 0
foreach bit {3 2 1 0} {
    lassign [measure::range_from $times [measure::column $control v(trim${bit}_ctrl)] $t_carrier] low high
    if {$low > $half} {
        incr read [expr {1 << $bit}]
    } elseif {$high >= $half} {
        lappend failures "trim$bit crossed vdd/2 during the carrier"
    }
}
puts "trim_code = $read"
if {$read != $code} {
    lappend failures "the trim pins read code $read during the carrier, not the code $code that was written"
}

# carrier on the control pins
# Every pin is measured against its level just before the carrier. The bound
# keeps the pin drivers' drain junctions far from conduction and the inputs
# inside their noise margin.
set ripple_limit 0.150
set ripple 0.0
foreach pin {pd high ready trim3 trim2 trim1 trim0} {
    set values [measure::column $control v(${pin}_ctrl)]
    set before [measure::at $times $values [expr {$t_carrier - 10e-9}]]
    lassign [measure::range_from $times $values $t_carrier] lowest highest
    set excursion [expr {max($before - $lowest, $highest - $before)}]
    if {$excursion > $ripple} {
        set ripple $excursion
        set ripple_pin $pin
    }
}
puts "control_ripple_mv = [format %.2f [expr {$ripple * 1e3}]]"
if {$ripple > $ripple_limit} {
    lappend failures "the carrier moved $ripple_pin by [format %.0f [expr {$ripple * 1e3}]] mV, over [format %.0f [expr {$ripple_limit * 1e3}]] mV"
}

# gate biases after the change, up to the carrier
if {$switched ne ""} {
    set window [measure::read_table [file join $env(SIGNOFF_DIR) function.txt] $switched $t_carrier]
    set window_times [measure::column $window time]
    set first_row [lindex $window_times 0]
    set slowest 0.0
    foreach gate [dict keys $gate_tails] {
        set values [measure::column $window $gate]
        set final [lindex $values end]
        set settle [expr {[measure::settle $window_times $values $first_row [expr {0.020 / abs($final)}]] \
            + $first_row - $switched}]
        puts "$gate after the mode change: [format %.4f $final] V before the carrier, within 20 mV after [format %.4f [expr {$settle * 1e6}]] us"
        set slowest [expr {max($slowest, $settle)}]
    }
    puts "mode_gates_us = [format %.4f [expr {$slowest * 1e6}]]"
}

foreach failure $failures {
    puts "control check failed: $failure"
}
if {[llength $failures]} {
    exit 1
}
