# ----------------------------------------------------------------------------
# powerdown_post.tcl  worst terminal pair of the stack in power-down
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]
source [file join $here stack_nodes.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) powerdown.txt]]
lassign [measure::worst [measure::terminal_peaks $table $stack_devices 2e-6 4e-6]] pair peak
puts "vpeak_v = [format %.4f $peak]"
puts "worst pair in power-down: $pair"
