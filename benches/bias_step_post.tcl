# ----------------------------------------------------------------------------
# bias_step_post.tcl  gate bias response to the iref step
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]

set f0       2.44e9
set window   20
set history  500
set final    5
set band     0.10
set deadband 0.01

set folder $env(SIGNOFF_DIR)
set table  [measure::read_table [file join $folder bias_step.txt]]
set times  [measure::column $table time]
set stream [open [file join $folder bias_step_settings.txt] r]
set settings [dict create {*}[read $stream]]
close $stream
set t_step [dict get $settings t_step]
set width  [expr {$window / $f0}]

# ----------------------------------------------------------------------------
# Window means
# ----------------------------------------------------------------------------

# Means of count consecutive windows of the given width from start
proc window_means {times values start width count} {
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        set left [expr {$start + $k * $width}]
        lappend means [measure::mean $times $values $left [expr {$left + $width}]]
    }
    return $means
}

proc average {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# ----------------------------------------------------------------------------
# Step response of each gate
# ----------------------------------------------------------------------------
# Window edges sit on t_step, so the 1 ns edge of the step falls in the
# first window after it.

set before [expr {int(($t_step - [lindex $times 0]) / $width + 1e-6)}]
set after  [expr {int(([lindex $times end] - $t_step) / $width + 1e-6)}]
set span   [expr {$history / $window}]
if {$before < $span + 1 || $after < $span + $final} {
    puts stderr "bias step: the record holds $before windows before the step and $after after it"
    exit 1
}

foreach {name node} {rep_g v(xcore.rep_g) g1 v(xcore.xloops.g1) driver v(xcore.xloops.xdriver.in)
        gate2 v(xcore.xloops.xstack.gate2) gate3 v(xcore.xloops.xstack.gate3)
        gate4 v(xcore.xloops.xstack.gate4)} {
    set values [measure::column $table $node]
    set early  [window_means $times $values [expr {$t_step - $before * $width}] $width $before]
    set late   [window_means $times $values $t_step $width $after]

    set start   [lindex $early end]
    set drift   [expr {$start - [lindex $early end-$span]}]
    set settled [average [lrange $late end-[expr {$final - 1}] end]]
    set earlier [average [lrange $late end-[expr {$span + $final - 1}] end-$span]]
    set tail    [expr {$settled - $earlier}]
    set step    [expr {$settled - $start}]
    puts "${name}_step_mv = [format %.4f [expr {$step * 1e3}]]"
    puts "${name}_drift_mv = [format %.4f [expr {$drift * 1e3}]]"
    puts "${name}_tail_mv = [format %.4f [expr {$tail * 1e3}]]"
    if {$step == 0.0} {
        continue
    }

    # overshoot beyond the settled value, undershoot behind the start
    set sense [expr {$step > 0 ? 1.0 : -1.0}]
    set beyond 0.0
    set behind 0.0
    foreach mean $late {
        set beyond [expr {max($beyond, ($mean - $settled) * $sense)}]
        set behind [expr {max($behind, ($start - $mean) * $sense)}]
    }
    puts "${name}_overshoot_pct = [format %.2f [expr {100.0 * $beyond / abs($step)}]]"
    puts "${name}_undershoot_pct = [format %.2f [expr {100.0 * $behind / abs($step)}]]"

    # Turns of the window means. A change under the dead band (1 % of the
    # step) is the integrator's noise: it neither counts as a turn nor sets
    # the direction.
    set turns 0
    set raw 0
    set direction 0
    set last 0
    set previous [lindex $early end]
    foreach mean $late {
        set change [expr {$mean - $previous}]
        set previous $mean
        set sign [expr {$change > 0 ? 1 : ($change < 0 ? -1 : 0)}]
        if {$sign != 0 && $last != 0 && $sign != $last} {
            incr raw
        }
        if {$sign != 0} {
            set last $sign
        }
        if {abs($change) < $deadband * abs($step)} {
            continue
        }
        if {$direction != 0 && $sign != $direction} {
            incr turns
        }
        set direction $sign
    }
    puts "${name}_turns = $turns"
    puts "$name turns without the dead band: $raw"

    # settling into the band, at the window centre
    set inside [llength $late]
    for {set k [expr {[llength $late] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $late $k] - $settled) > $band * abs($step)} {
            break
        }
        set inside $k
    }
    puts "${name}_settle_ns = [format %.1f [expr {($inside + 0.5) * $width * 1e9}]]"
}

puts "drive at the source: [dict get $settings drive_dbm] dBm"
