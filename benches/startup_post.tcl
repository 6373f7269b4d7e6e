# ----------------------------------------------------------------------------
# startup_post.tcl  bias settling time after pd falls
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]

set t_enable 3e-6
set band     0.05

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.txt]]
set times [measure::column $table time]
set worst 0.0
foreach {name node} {drive v(xcore.drive) g1 v(xcore.xloops.g1) g2 v(xcore.xloops.g2)} {
    set settle [measure::settle $times [measure::column $table $node] $t_enable $band]
    puts "settle_${name}_us = [format %.4f [expr {$settle * 1e6}]]"
    if {$name ne "g2" && $settle > $worst} {
        set worst $settle
    }
}
puts "settle_us = [format %.4f [expr {$worst * 1e6}]]"
