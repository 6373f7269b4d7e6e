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

# bias still to settle under the carrier
set gates {v(xcore.xloops.xdriver.in) v(xcore.xloops.g1) v(xcore.xloops.xstack.gate2)
    v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate4)}
foreach gate $gates {
    puts "mean of $gate over the last $cycles cycles: [format %.4f [measure::mean $times [measure::column $table $gate] $start $stop]] V"
}
lassign [measure::worst_residual $table $gates $stop [expr {$cycles / $f0}] [expr {$spacing / $f0}]] offset worst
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
