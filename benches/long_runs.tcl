# ----------------------------------------------------------------------------
# long_runs.tcl  2 us gate means against the 450-cycle estimate
# ----------------------------------------------------------------------------

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh long_runs.tcl SHORT_RUN_FOLDER LONG_RUN_FOLDER"
    exit 1
}

# gate means, estimates and output power from a run's post log
proc read_post {folder} {
    set path [file join $folder post.log]
    if {![file readable $path]} {
        puts stderr "long_runs: no post log in $folder"
        exit 1
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set gates [dict create]
    foreach {line gate mean left} [regexp -all -inline -line \
            {^(\S+) over the last 20 cycles: mean (\S+) V, (\S+) mV still to settle$} $text] {
        dict set gates $gate [list $mean $left]
    }
    if {![regexp -line {^pout_dbm = (\S+)$} $text -> pout] || [dict size $gates] == 0} {
        puts stderr "long_runs: $path lacks the output power or the gate means"
        exit 1
    }
    return [list $pout $gates]
}

lassign [read_post [lindex $argv 0]] short_pout short_gates
lassign [read_post [lindex $argv 1]] long_pout long_gates

puts [format "pout_dbm: %.4f at 450 cycles, %.4f at 2 us, %.4f dB apart" \
    $short_pout $long_pout [expr {$long_pout - $short_pout}]]
set low 0
dict for {gate values} $short_gates {
    if {![dict exists $long_gates $gate]} {
        puts stderr "long_runs: $gate is missing from the 2 us run"
        exit 1
    }
    lassign $values mean estimate
    set left [expr {1e3 * ([lindex [dict get $long_gates $gate] 0] - $mean)}]
    set verdict [expr {$estimate >= abs($left) ? "bounded" : "read low"}]
    if {$estimate < abs($left)} {
        incr low
    }
    puts [format "%s: %.3f mV left at 450 cycles against the 2 us mean, %.3f mV estimated, %s" \
        $gate $left $estimate $verdict]
}
puts "gates read low: $low"
