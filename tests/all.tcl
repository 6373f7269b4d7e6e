# ----------------------------------------------------------------------------
# all.tcl  runs every tcltest suite and totals the results
# ----------------------------------------------------------------------------
# Each suite runs in its own tclsh. A failed test named in tests/misses is a
# listed miss: it is printed but does not fail the run.

set here [file dirname [file normalize [info script]]]

set misses {}
set listed [file join $here misses]
if {[file exists $listed]} {
    set stream [open $listed r]
    foreach line [split [read $stream] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $stream
}

set passed 0
set failed {}
set missed {}
set broken {}
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    catch {exec [info nameofexecutable] $suite 2>@1} output
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    if {$total == 0 || $skip > 0} {
        lappend broken "$name ($total run, $skip skipped)"
    }
    incr passed $pass
    foreach test [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[string match "==== *" $test]} {
            continue
        }
        if {$test in $misses} {
            lappend missed $test
        } else {
            lappend failed $test
        }
    }
    if {$fail != [regexp -all -line {^==== \S+ FAILED$} $output]} {
        lappend broken "$name (failure count and names disagree)"
    }
}

if {[llength $missed]} {
    puts "listed misses, failed and not gating: [join $missed {, }]"
}
foreach test $misses {
    if {$test ni $missed} {
        puts "listed miss that now passes: $test (take it off tests/misses)"
    }
}
if {[llength $broken]} {
    puts "suites that did not run cleanly: [join $broken {, }]"
}
puts "tests: $passed passed, [llength $failed] failed"
if {[llength $failed] || [llength $broken]} {
    if {[llength $failed]} {
        puts "failed: [join $failed {, }]"
    }
    exit 1
}
