# ----------------------------------------------------------------------------
# startup_post.tcl  bias settling after pd falls and after setting changes
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]

set band   0.05
set offset 0.020

set stream [open [file join $env(SIGNOFF_DIR) startup_settings.txt] r]
set settings [dict create {*}[read $stream]]
close $stream
foreach name {t_enable t_low t_high} {
    set $name [measure::number [dict get $settings $name] $name]
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.txt]]
set times [measure::column $table time]

# Part of a record from event until just before the next one, so that each
# settling reads against its own final value
proc segment {values first last} {
    set kept {}
    foreach time $::times value $values {
        if {$time >= $first && $time < $last} {
            lappend kept $value
        }
    }
    return $kept
}

proc segment_times {first last} {
    return [segment $::times $first $last]
}

# Time for every listed gate to stay within offset of its final value
proc settle_gates {label first last gates} {
    set times [segment_times $first $last]
    set worst 0.0
    foreach {name node} $gates {
        set values [segment [measure::column $::table $node] $first $last]
        set final [lindex $values end]
        set settle [measure::settle $times $values $first [expr {$::offset / abs($final)}]]
        puts "${label}_${name}_20mv_us = [format %.4f [expr {$settle * 1e6}]]"
        set worst [expr {max($worst, $settle)}]
    }
    return $worst
}

set gates {drive v(xcore.drive) g1 v(xcore.xloops.g1) g2 v(xcore.xloops.g2)
    g3 v(xcore.xloops.g3) g4 v(xcore.xloops.g4)}

# ----------------------------------------------------------------------------
# Power-up in the high setting
# ----------------------------------------------------------------------------

# driver and bottom gate into 5 %
set first_times [segment_times $t_enable $t_low]
set worst 0.0
foreach {name node} {drive v(xcore.drive) g1 v(xcore.xloops.g1)} {
    set values [segment [measure::column $table $node] $t_enable $t_low]
    set settle [measure::settle $first_times $values $t_enable $band]
    puts "settle_${name}_us = [format %.4f [expr {$settle * 1e6}]]"
    set worst [expr {max($worst, $settle)}]
}
puts "settle_us = [format %.4f [expr {$worst * 1e6}]]"

# every gate bias into 20 mV
set worst [settle_gates settle $t_enable $t_low $gates]
puts "settle_gates_us = [format %.4f [expr {$worst * 1e6}]]"

# ----------------------------------------------------------------------------
# Setting changes while enabled
# ----------------------------------------------------------------------------
# In the low setting g1b is held at vss by a switch, so it is timed only on
# the way back to the high setting.

set end [expr {[lindex $times end] + 1e-12}]
set low  [settle_gates low $t_low $t_high $gates]
set high [settle_gates high $t_high $end [concat $gates {g1b v(xcore.xloops.g1b)}]]
puts "mode_low_us = [format %.4f [expr {$low * 1e6}]]"
puts "mode_high_us = [format %.4f [expr {$high * 1e6}]]"
puts "mode_settle_us = [format %.4f [expr {max($low, $high) * 1e6}]]"

# ----------------------------------------------------------------------------
# Battery current
# ----------------------------------------------------------------------------

set battery [measure::column $table i(vbat)]
set peak [measure::peak $times $battery $t_enable $t_low]
puts "ibat_release_peak_ma = [format %.3f [expr {$peak * 1e3}]]"
puts "ibat_high_ma = [format %.4f [expr {abs([lindex [segment $battery $t_enable $t_low] end]) * 1e3}]]"
puts "ibat_low_ma = [format %.4f [expr {abs([lindex [segment $battery $t_low $t_high] end]) * 1e3}]]"
puts "ibat_final_ma = [format %.4f [expr {abs([lindex $battery end]) * 1e3}]]"

# driver's core-rail current in each setting
set driver [measure::column $table i(v.xcore.xloops.vdriver)]
set driver_high [lindex [segment $driver $t_enable $t_low] end]
set driver_low  [lindex [segment $driver $t_low $t_high] end]
puts "driver_high_ma = [format %.4f [expr {$driver_high * 1e3}]]"
puts "driver_low_ma = [format %.4f [expr {$driver_low * 1e3}]]"
puts "driver_ratio = [format %.4f [expr {$driver_low / $driver_high}]]"
