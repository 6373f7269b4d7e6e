# ----------------------------------------------------------------------------
# trim.tcl  production bias trim: code search and final reading
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval ::trim {
    variable target     2.0e-3
    variable tolerance  0.03
    variable lastCode   15
    variable searchAt   {vdd 1.80 vbat 3.0 temp 25}

    namespace export search pick final run
}

# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

# An instrument is a command prefix answering: supply NAME VOLTS,
# temperature DEGREES, powerdown 0|1, code N, ibat (amperes), close.
proc ::trim::search {instrument} {
    variable searchAt
    variable lastCode

    apply_conditions $instrument $searchAt
    {*}$instrument powerdown 0

    set table {}
    for {set code 0} {$code <= $lastCode} {incr code} {
        {*}$instrument code $code
        lappend table $code [{*}$instrument ibat]
    }
    return [pick $table]
}

# The table is a flat list of code and reading pairs, in the order read.
proc ::trim::pick {table} {
    variable target
    variable tolerance
    variable lastCode

    # shape
    if {[llength $table] % 2 != 0} {
        fail GARBLED "odd number of words in the code table"
    }
    set readings [dict create]
    foreach {code reading} $table {
        if {![string is integer -strict $code] || $code < 0 || $code > $lastCode} {
            fail GARBLED "code \"$code\" is not an integer from 0 to $lastCode"
        }
        if {[dict exists $readings $code]} {
            fail GARBLED "code $code read twice"
        }
        dict set readings $code $reading
    }
    set missing {}
    for {set code 0} {$code <= $lastCode} {incr code} {
        if {![dict exists $readings $code] || [dict get $readings $code] eq ""} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        fail TRUNCATED "no reading at code [join $missing {, }]"
    }

    # values
    dict for {code reading} $readings {
        if {![is_number $reading] || $reading <= 0} {
            fail GARBLED "reading \"$reading\" at code $code is not a positive current"
        }
    }

    # monotonic
    for {set code 1} {$code <= $lastCode} {incr code} {
        set below [dict get $readings [expr {$code - 1}]]
        set here  [dict get $readings $code]
        if {$here <= $below} {
            fail NOT_RISING [format "current does not rise with the code: %s at code %d, %s at code %d" \
                [milliamps $below] [expr {$code - 1}] [milliamps $here] $code]
        }
    }

    # nearest, the lower code on an exact tie
    set best 0
    set bestDistance [expr {abs([dict get $readings 0] - $target)}]
    for {set code 1} {$code <= $lastCode} {incr code} {
        set distance [expr {abs([dict get $readings $code] - $target)}]
        if {$distance < $bestDistance} {
            set best $code
            set bestDistance $distance
        }
    }

    set current [dict get $readings $best]
    set offset  [expr {($current - $target) / $target}]
    if {abs($offset) > $tolerance} {
        set message [format "code %d reads %s, %.1f%% from %s" \
            $best [milliamps $current] [expr {100.0 * $offset}] [milliamps $target]]
        if {$best == 0 || $best == $lastCode} {
            fail OUT_OF_RANGE "part outside the trim range: $message"
        }
        fail OFF_TARGET "no code within [expr {100.0 * $tolerance}]%: $message"
    }

    set ordered {}
    for {set code 0} {$code <= $lastCode} {incr code} {
        lappend ordered $code [dict get $readings $code]
    }
    return [dict create code $best current $current offset $offset table $ordered]
}

# Conditions is a dict with any of vdd, vbat and temp.
proc ::trim::final {instrument code conditions} {
    {*}$instrument code $code
    apply_conditions $instrument $conditions
    {*}$instrument powerdown 0
    set reading [{*}$instrument ibat]
    if {![is_number $reading]} {
        fail GARBLED "final reading \"$reading\" at code $code is not a current"
    }
    return $reading
}

# Search at the trim conditions, then one final reading per corner.
proc ::trim::run {instrument corners} {
    set result [search $instrument]
    set finals {}
    foreach conditions $corners {
        lappend finals $conditions [final $instrument [dict get $result code] $conditions]
    }
    dict set result finals $finals
    return $result
}

# ----------------------------------------------------------------------------
# Instrument steps
# ----------------------------------------------------------------------------

proc ::trim::apply_conditions {instrument conditions} {
    dict for {name value} $conditions {
        switch -- $name {
            vdd - vbat { {*}$instrument supply $name $value }
            temp       { {*}$instrument temperature $value }
            default    { fail USAGE "unknown condition \"$name\"" }
        }
    }
}

proc ::trim::fail {kind message} {
    return -level 2 -code error -errorcode [list TRIM $kind] "trim: $message"
}

# Decimal notation only, so hex, NaN and Inf are refused
proc ::trim::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs($text) < 1e30}]
}

proc ::trim::milliamps {amperes} {
    if {![string is double -strict $amperes]} {
        return "\"$amperes\""
    }
    return [format "%.3f mA" [expr {1e3 * $amperes}]]
}

# ----------------------------------------------------------------------------
# Table back-end
# ----------------------------------------------------------------------------

namespace eval ::trim::table {
    variable state
    variable count 0
}

# Each line of the file holds "code current_A", and # starts a comment.
# Extra words stay in the reading, so the search reports them as garbled.
proc ::trim::table::open {path} {
    variable state
    variable count

    set channel [::open $path r]
    set text [read $channel]
    close $channel

    set readings [dict create]
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set code  [lindex $words 0]
        set value [lrange $words 1 end]
        if {[string is integer -strict $code]} {
            set code [expr {$code}]
        }
        dict set readings $code [join $value " "]
    }

    set id [incr count]
    set state($id) [dict create readings $readings code {} log {}]
    return [list ::trim::table::instrument $id]
}

proc ::trim::table::instrument {id method args} {
    variable state
    if {$method ne "log"} {
        dict lappend state($id) log [list $method {*}$args]
    }
    switch -- $method {
        supply - temperature - powerdown {
            return
        }
        code {
            dict set state($id) code [lindex $args 0]
            return
        }
        ibat {
            set code [dict get $state($id) code]
            set readings [dict get $state($id) readings]
            if {![dict exists $readings $code]} {
                return ""
            }
            return [dict get $readings $code]
        }
        log {
            return [dict get $state($id) log]
        }
        close {
            unset state($id)
            return
        }
        default {
            return -code error -errorcode {TRIM USAGE} "trim: unknown instrument method \"$method\""
        }
    }
}

# ----------------------------------------------------------------------------
# ngspice back-end
# ----------------------------------------------------------------------------

namespace eval ::trim::ngspice {
    variable state
    variable count 0
    variable marker @@trim-ready@@
    variable defaults {
        -program  ngspice
        -sense    i(vsense)
        -step     10n
        -stop     4u
        -from     3u
        -release  100n
    }
}

# The deck names its sources vdd, vbat, vt3 to vt0 (trim bits) and vpd
# (a pulse that releases power-down at -release), and the quiescent
# battery current flows through the -sense branch.
proc ::trim::ngspice::open {deck args} {
    variable state
    variable count
    variable defaults

    set options [dict merge $defaults $args]
    set channel [::open |[list [dict get $options -program] -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf

    set id [incr count]
    set state($id) [dict merge $options [dict create channel $channel vdd 1.8 code 0 powerdown 1 reading 0]]
    set handle [list ::trim::ngspice::instrument $id]
    send $id {}
    return $handle
}

proc ::trim::ngspice::instrument {id method args} {
    variable state
    switch -- $method {
        supply {
            lassign $args name volts
            if {$name ni {vdd vbat}} {
                return -code error -errorcode {TRIM USAGE} "trim: unknown supply \"$name\""
            }
            send $id [list "alter $name dc=$volts"]
            if {$name eq "vdd"} {
                dict set state($id) vdd $volts
                drive_logic $id
            }
        }
        temperature {
            send $id [list "option temp=[lindex $args 0]"]
        }
        powerdown {
            dict set state($id) powerdown [expr {[lindex $args 0] ? 1 : 0}]
            drive_logic $id
        }
        code {
            dict set state($id) code [lindex $args 0]
            drive_logic $id
        }
        ibat {
            return [read_current $id]
        }
        close {
            set channel [dict get $state($id) channel]
            catch {puts $channel quit}
            catch {close $channel}
            unset state($id)
        }
        default {
            return -code error -errorcode {TRIM USAGE} "trim: unknown instrument method \"$method\""
        }
    }
    return
}

proc ::trim::ngspice::drive_logic {id} {
    variable state
    set vdd     [dict get $state($id) vdd]
    set code    [dict get $state($id) code]
    set release [dict get $state($id) -release]
    set commands {}
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend commands "alter vt$bit dc=$level"
    }

    # pd starts high in every run, so each reading is a power-up
    set low [expr {[dict get $state($id) powerdown] ? $vdd : 0}]
    lappend commands "alter @vpd\[pulse\] = \[ $vdd $low $release 10n 10n 1 2 \]"
    send $id $commands
}

# A failed meas keeps the old value, so every reading gets a new name.
proc ::trim::ngspice::read_current {id} {
    variable state
    dict incr state($id) reading
    set name reading[dict get $state($id) reading]
    set options $state($id)
    set lines [send $id [list \
        "tran [dict get $options -step] [dict get $options -stop]" \
        "meas tran $name avg [dict get $options -sense] from=[dict get $options -from] to=[dict get $options -stop]"]]
    foreach line $lines {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|^\s*error\M|\mfailed!} $line]} {
            return -code error -errorcode {TRIM INSTRUMENT} "trim: ngspice reading failed: [string trim $line]"
        }
    }

    # A transient that stopped early, or a window past its end, still gives
    # a number averaged over what ran, so the window that meas used must be
    # the one asked for.
    set stop [seconds [dict get $options -stop]]
    foreach line $lines {
        if {[regexp "^$name\\s*=\\s*(\\S+)\\s+from=\\s*(\\S+)\\s+to=\\s*(\\S+)" $line -> value from to]} {
            if {![string is double -strict $to] || ![string is double -strict $from]
                    || $to < $stop * (1 - 1e-6) || $from >= $to} {
                return -code error -errorcode {TRIM INSTRUMENT} \
                    "trim: ngspice averaged $name over $from to $to s, not [dict get $options -from] to [dict get $options -stop]"
            }
            return $value
        }
    }
    return -code error -errorcode {TRIM INSTRUMENT} \
        "trim: ngspice gave no reading: [join [lrange $lines end-5 end] { | }]"
}

# A time as ngspice writes it (4u, 100n, 2e-6) in seconds
proc ::trim::ngspice::seconds {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} $text -> number suffix]} {
        return -code error -errorcode {TRIM USAGE} "trim: \"$text\" is not a time"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    return [expr {$number * $factor}]
}

proc ::trim::ngspice::send {id commands} {
    variable state
    variable marker
    set channel [dict get $state($id) channel]
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"

    set lines {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq $marker} {
            return $lines
        }
        lappend lines $line
    }
    catch {close $channel}
    return -code error -errorcode {TRIM INSTRUMENT} \
        "trim: ngspice ended: [join [lrange $lines end-5 end] { | }]"
}
