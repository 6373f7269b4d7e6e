# ----------------------------------------------------------------------------
# startup_post.tcl  bias settling time after pd falls
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]

set t_enable 3e-6
set band     0.05
set offset   0.020

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.txt]]
set times [measure::column $table time]

# driver and bottom gate into 5 %
set worst 0.0
foreach {name node} {drive v(xcore.drive) g1 v(xcore.xloops.g1)} {
    set settle [measure::settle $times [measure::column $table $node] $t_enable $band]
    puts "settle_${name}_us = [format %.4f [expr {$settle * 1e6}]]"
    set worst [expr {max($worst, $settle)}]
}
puts "settle_us = [format %.4f [expr {$worst * 1e6}]]"

# every gate bias into 20 mV
set worst 0.0
foreach {name node} {drive v(xcore.drive) g1 v(xcore.xloops.g1) g2 v(xcore.xloops.g2)
        g3 v(xcore.xloops.g3) g4 v(xcore.xloops.g4)} {
    set values [measure::column $table $node]
    set settle [measure::settle $times $values $t_enable [expr {$offset / abs([lindex $values end])}]]
    puts "settle_${name}_20mv_us = [format %.4f [expr {$settle * 1e6}]]"
    set worst [expr {max($worst, $settle)}]
}
puts "settle_gates_us = [format %.4f [expr {$worst * 1e6}]]"

# battery current during the release
set battery [measure::column $table i(vbat)]
set peak [measure::peak $times $battery $t_enable [lindex $times end]]
puts "ibat_release_peak_ma = [format %.3f [expr {$peak * 1e3}]]"
puts "ibat_final_ma = [format %.4f [expr {abs([lindex $battery end]) * 1e3}]]"
