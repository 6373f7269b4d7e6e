# ----------------------------------------------------------------------------
# function_post.tcl  output power and stress of the function bench
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]
source [file join $here stack_nodes.tcl]

set f0      2.44e9
set cycles  20
set load    50.0

set table [measure::read_table [file join $env(SIGNOFF_DIR) function.txt]]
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

# worst terminal pair of the stack
lassign [measure::worst [measure::terminal_peaks $table $stack_devices $start $stop]] pair peak
puts "vpeak_v = [format %.4f $peak]"
puts "worst pair at the rated drive: $pair"
