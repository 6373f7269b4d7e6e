# ----------------------------------------------------------------------------
# sparam_post.tcl  least Rollett K of the S-parameter sweep
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) sparam.txt]]
lassign [measure::least_k $table] k frequency
puts "k_min = [format %.4f $k]"
puts "least K at [format %.3f [expr {$frequency / 1e9}]] GHz"
