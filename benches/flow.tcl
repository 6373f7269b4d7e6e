# ----------------------------------------------------------------------------
# flow.tcl  stock OpenROAD flow of the control block
# ----------------------------------------------------------------------------

package require json

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build flow]
}
file mkdir $folder
set work [file join $folder orfs]
set log  [file join $folder flow.log]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "no [file tail $path] in [file dirname $path]"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc metric {metrics name} {
    if {![dict exists $metrics $name]} {
        fail "no metric $name"
    }
    set value [dict get $metrics $name]
    if {![string is double -strict $value]} {
        fail "metric $name reads '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

set start [clock milliseconds]
if {[catch {exec bash [file join $root flow run.sh] $work >$log 2>@1}]} {
    set lines [split [string trimright [read_text $log]] "\n"]
    puts [join [lrange $lines end-30 end] "\n"]
    fail "the flow stopped, see $log"
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

set logs    [file join $work logs sky130hd kelstack_ctrl base]
set reports [file join $work reports sky130hd kelstack_ctrl base]

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------
# The final report's metrics give the worst over both corners. The per-corner
# figures come from the same OpenROAD run, after the routed parasitics were read.

set finish [json::json2dict [read_text [file join $logs 6_report.json]]]
set route  [json::json2dict [read_text [file join $logs 5_2_route.json]]]

set setup [metric $finish finish__timing__setup__ws]
set hold  [metric $finish finish__timing__hold__ws]
set corners {}
foreach line [split [read_text [file join $reports 6_corner_slack.rpt]] "\n"] {
    if {[regexp {^(\S+)\s+setup\s+(\S+)\s+hold\s+(\S+)$} [string trim $line] -> corner corner_setup corner_hold]} {
        if {![string is double -strict $corner_setup] || ![string is double -strict $corner_hold]} {
            fail "unreadable slack for corner $corner: $line"
        }
        lappend corners $corner
        puts [format "setup_slack_%s_ns = %.3f" $corner $corner_setup]
        puts [format "hold_slack_%s_ns = %.3f" $corner $corner_hold]
        set setup [expr {min($setup, $corner_setup)}]
        set hold  [expr {min($hold, $corner_hold)}]
    }
}
if {[lsort $corners] ne {fast slow}} {
    fail "slack found for corners '$corners', expected slow and fast"
}

# ----------------------------------------------------------------------------
# Violations and size
# ----------------------------------------------------------------------------

set drc        [metric $route  detailedroute__route__drc_errors]
set antenna    [metric $route  detailedroute__antenna__violating__nets]
set electrical 0
foreach name {max_slew max_cap max_fanout setup_violation_count hold_violation_count} {
    incr electrical [metric $finish finish__timing__drv__$name]
}
set cells [metric $finish finish__design__instance__count__stdcell]
set area  [metric $finish finish__design__instance__area__stdcell]

puts "drc_errors = $drc"
puts "antenna_nets = $antenna"
puts "electrical_violations = $electrical"
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
puts [format "wall_s = %.0f" $wall]
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = [expr {$drc + $antenna + $electrical}]"
