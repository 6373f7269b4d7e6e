# ----------------------------------------------------------------------------
# powerdown_post.tcl  stack stress through power-down entry and after it
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]
source [file join $here stack_nodes.tcl]

set t_entry 1e-6
set stop    6e-6

set table [measure::read_table [file join $env(SIGNOFF_DIR) powerdown.txt]]
set times [measure::column $table time]

# worst pair from the entry on
lassign [measure::worst [measure::terminal_peaks $table $stack_devices $t_entry $stop]] pair peak
puts "vpeak_v = [format %.4f $peak]"
puts "worst pair from power-down entry: $pair"

# M1 drain to gate, settled in power-down
set drain [measure::column $table v(xcore.xloops.d1)]
set gate  [measure::column $table v(xcore.xloops.g1)]
set vdg [lmap high $drain low $gate {expr {$high - $low}}]
puts "m1_vdg_v = [format %.4f [measure::peak $times $vdg 4e-6 $stop]]"
