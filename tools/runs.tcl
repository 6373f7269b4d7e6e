# ----------------------------------------------------------------------------
# runs.tcl  whole-amplifier carrier decks and parallel ngspice runs
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide kelstack::runs 1.0

namespace eval runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable running 0
    variable broken {}
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# options is a dict: folder, f0, cycles, code, high (1 or 0, the power
# setting), source (ohm), saved (vectors) and, only where the run leaves the
# corner's battery, vbat. An optional
# solver (klu or sparse) picks ngspice's linear solver; without it the deck
# keeps ngspice's default.

proc runs::write_deck {name title drive options} {
    global env
    variable root
    foreach key {folder f0 cycles code high source saved} {
        if {![dict exists $options $key]} {
            error "a carrier deck needs $key"
        }
    }
    if {[dict exists $options solver] && [dict get $options solver] ni {klu sparse}} {
        error "a carrier deck's solver is klu or sparse, not '[dict get $options solver]'"
    }
    dict with options {}
    set deck [file join $folder $name.sp]
    set stream [open $deck w]
    puts $stream $title
    puts $stream ".include $env(SIGNOFF_HEADER)"
    if {[dict exists $options vbat]} {
        puts $stream ".param vbat = $vbat"
    }
    puts $stream ".include $env(SIGNOFF_NETLIST)"
    puts $stream ".include [file join $root spice kelstack_core.spice]"
    puts $stream ".include [file join $root spice pa_offcore.spice]"
    puts $stream ".include [file join $root benches drive_sources.spice]"
    puts $stream ".param code = $code  high = $high  t_enable = 0  pd_start = 0"
    puts $stream "xcore rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 high kelstack_core"
    puts $stream "xoff  rf_drain vbat_board rf_out pa_offcore"
    puts $stream "rload rf_out 0 50"
    puts $stream "vrf rf_source 0 dc 0 sin(0 [measure::source_peak $drive $source] $f0 0)"
    puts $stream "rrf rf_source rf_in 50"
    if {[dict exists $options solver]} {
        puts $stream ".option $solver"
    }
    puts $stream ".control"
    puts $stream "save [join $saved { }]"
    puts $stream "tran 1p [expr {$cycles / $f0}] 0 [expr {1.0 / ($f0 * 100)}]"
    puts $stream "set wr_singlescale"
    puts $stream "set wr_vecnames"
    puts $stream "wrdata $name.txt [join $saved { }]"
    puts $stream ".endc"
    puts $stream ".end"
    close $stream
    return $deck
}

# ----------------------------------------------------------------------------
# Parallel runs
# ----------------------------------------------------------------------------
# Runs the decks of folder, at most limit at once, and returns one message
# for each run that failed: an ngspice error or exit, or no waveform.

proc runs::run_all {folder names {limit 8}} {
    variable running
    variable broken
    set broken {}
    set running 0
    set queue $names
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < $limit} {
            start $folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait [namespace current]::running
    }

    foreach name $names {
        set stream [open [file join $folder $name.log] r]
        set text [read $stream]
        close $stream
        foreach line [split $text "\n"] {
            if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted} $line]} {
                lappend broken "$name: [string trim $line]"
            }
        }
        if {![file exists [file join $folder $name.txt]]} {
            lappend broken "$name: no waveform was written"
        }
    }
    return $broken
}

proc runs::start {folder name} {
    variable running
    set pipe [open |[list ngspice -b [file join $folder $name.sp] 2>@1] r]
    fconfigure $pipe -blocking 0
    set log [open [file join $folder $name.log] w]
    fileevent $pipe readable [list [namespace current]::collect $name $pipe $log]
    incr running
}

proc runs::collect {name pipe log} {
    variable running
    variable broken
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            lappend broken "$name: $message"
        }
        close $log
        incr running -1
    }
}
