# ----------------------------------------------------------------------------
# logic.tcl  Icarus run of the control block's testbench
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

set sources [list \
    [file join $root rtl kelstack_ctrl.sv] \
    [file join $root benches logic_tb.sv]]
set image [file join $folder logic_tb.vvp]
set log   [file join $folder logic_tb.log]

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

file delete -force $image
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} output]} {
    puts $output
    fail "iverilog did not compile the testbench"
}
if {$output ne ""} {
    puts $output
}

if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    fail "vvp stopped with an error"
}
set stream [open $log w]
puts $stream $output
close $stream

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Mismatch messages and the start-up cycle counts go to the log as they are.

foreach line [split $output "\n"] {
    if {[regexp {^(mismatch|unknown output|.* failed at|release_cycles|ready_cycles|mode_switch_cycles|mode_ready_cycles|random )} $line]} {
        puts $line
    }
}

if {![regexp -line {^logic_tb summary: failures (\d+) unknown_outputs (\d+) checks (\d+)$} \
        $output -> failures unknown checks]} {
    fail "no summary line in $log"
}
if {$checks == 0} {
    fail "the testbench made no checks"
}

puts "checks = $checks"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
