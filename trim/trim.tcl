# ----------------------------------------------------------------------------
# trim.tcl  production bias trim: code search and final reading
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval ::trim {
    variable targets    {high 2.0e-3 low 1.0e-3}
    variable tolerance  0.03
    variable lastCode   15
    variable searchAt   {vdd 1.80 vbat 3.0 temp 25}

    namespace export search search_settings sweep pick final run
}

# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

# An instrument is a command prefix answering: supply NAME VOLTS,
# temperature DEGREES, powerdown 0|1, setting high|low, code N,
# ibat (amperes), close.

# One search per setting, in the order of the targets (high first).
proc ::trim::search_settings {instrument} {
    variable targets
    set result [dict create]
    foreach setting [dict keys $targets] {
        dict set result $setting [search $instrument $setting]
    }
    return $result
}

proc ::trim::search {instrument setting} {
    return [pick [sweep $instrument $setting] $setting]
}

# Read codes 0 to 15 at the trim conditions in one setting.
proc ::trim::sweep {instrument setting} {
    variable searchAt
    variable lastCode

    require_setting $setting
    apply_conditions $instrument $searchAt
    {*}$instrument setting $setting
    {*}$instrument powerdown 0

    set table {}
    for {set code 0} {$code <= $lastCode} {incr code} {
        {*}$instrument code $code
        lappend table $code [{*}$instrument ibat]
    }
    return $table
}

# The table is a flat list of code and reading pairs, in the order read;
# the setting names the target.
proc ::trim::pick {table setting} {
    variable tolerance
    variable lastCode

    set target [target_of $setting]
    set where  "$setting setting"

    # shape
    if {[llength $table] % 2 != 0} {
        fail GARBLED "$where: odd number of words in the code table"
    }
    set readings [dict create]
    foreach {code reading} $table {
        if {![string is integer -strict $code] || $code < 0 || $code > $lastCode} {
            fail GARBLED "$where: code \"$code\" is not an integer from 0 to $lastCode"
        }
        if {[dict exists $readings $code]} {
            fail GARBLED "$where: code $code read twice"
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
        fail TRUNCATED "$where: no reading at code [join $missing {, }]"
    }

    # values
    dict for {code reading} $readings {
        if {![is_number $reading] || $reading <= 0} {
            fail GARBLED "$where: reading \"$reading\" at code $code is not a positive current"
        }
    }

    # monotonic
    for {set code 1} {$code <= $lastCode} {incr code} {
        set below [dict get $readings [expr {$code - 1}]]
        set here  [dict get $readings $code]
        if {$here <= $below} {
            fail NOT_RISING [format "%s: current does not rise with the code: %s at code %d, %s at code %d" \
                $where [milliamps $below] [expr {$code - 1}] [milliamps $here] $code]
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
            fail OUT_OF_RANGE "$where: part outside the trim range: $message"
        }
        fail OFF_TARGET "$where: no code within [expr {100.0 * $tolerance}]%: $message"
    }

    set ordered {}
    for {set code 0} {$code <= $lastCode} {incr code} {
        lappend ordered $code [dict get $readings $code]
    }
    return [dict create code $best current $current offset $offset table $ordered]
}

# Conditions is a dict with any of vdd, vbat and temp.
proc ::trim::final {instrument setting code conditions} {
    require_setting $setting
    {*}$instrument code $code
    {*}$instrument setting $setting
    apply_conditions $instrument $conditions
    {*}$instrument powerdown 0
    set reading [{*}$instrument ibat]
    if {![is_number $reading]} {
        fail GARBLED "final reading \"$reading\" at code $code in the $setting setting is not a current"
    }
    return $reading
}

# Search both settings, then one final reading per setting and corner.
proc ::trim::run {instrument corners} {
    set result [search_settings $instrument]
    dict for {setting found} $result {
        set finals {}
        foreach conditions $corners {
            lappend finals $conditions [final $instrument $setting [dict get $found code] $conditions]
        }
        dict set result $setting finals $finals
    }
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

proc ::trim::require_setting {setting} {
    variable targets
    if {![dict exists $targets $setting]} {
        return -code error -errorcode {TRIM USAGE} \
            "trim: unknown setting \"$setting\", not one of [join [dict keys $targets] {, }]"
    }
}

proc ::trim::target_of {setting} {
    variable targets
    require_setting $setting
    return [dict get $targets $setting]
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
# A line "setting high" or "setting low" opens the table of that setting;
# a file without one holds a single table that answers in both settings.
# Extra words stay in the reading, so the search reports them as garbled.
proc ::trim::table::open {path} {
    variable state
    variable count

    set channel [::open $path r]
    set text [read $channel]
    close $channel

    # sections
    set sections [dict create]
    set section  ""
    set number   0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "setting"} {
            set section [lindex $words 1]
            if {[llength $words] != 2 || $section ni [dict keys $::trim::targets]} {
                ::trim::fail GARBLED "$path line $number: \"$line\" is not a setting line"
            }
            if {[dict exists $sections $section]} {
                ::trim::fail GARBLED "$path line $number: setting $section opened twice"
            }
            dict set sections $section [dict create]
            continue
        }

        set code  [lindex $words 0]
        set value [lrange $words 1 end]
        if {[string is integer -strict $code]} {
            set code [expr {$code}]
        }
        if {[dict exists $sections $section $code]} {
            ::trim::fail GARBLED "$path line $number: code $code written twice"
        }
        dict set sections $section $code [join $value " "]
    }
    if {[dict exists $sections ""] && [dict size $sections] > 1} {
        ::trim::fail GARBLED "$path: readings before the first setting line"
    }

    set id [incr count]
    set state($id) [dict create sections $sections setting high code {} log {}]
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
        setting {
            ::trim::require_setting [lindex $args 0]
            dict set state($id) setting [lindex $args 0]
            return
        }
        code {
            dict set state($id) code [lindex $args 0]
            return
        }
        ibat {
            set sections [dict get $state($id) sections]
            set section  [dict get $state($id) setting]
            if {[dict exists $sections ""]} {
                set section ""
            }
            set code [dict get $state($id) code]
            if {![dict exists $sections $section $code]} {
                return ""
            }
            return [dict get $sections $section $code]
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

# The deck names its sources vdd, vbat, vt3 to vt0 (trim bits), vhigh
# (power setting) and vpd (a pulse that releases power-down at -release),
# and the quiescent battery current flows through the -sense branch.
proc ::trim::ngspice::open {deck args} {
    variable state
    variable count
    variable defaults

    set options [dict merge $defaults $args]
    set channel [::open |[list [dict get $options -program] -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf

    set id [incr count]
    set state($id) [dict merge $options [dict create channel $channel vdd 1.8 code 0 high 1 powerdown 1 reading 0]]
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
            command $id [list "alter $name dc=$volts"]
            if {$name eq "vdd"} {
                dict set state($id) vdd $volts
                drive_logic $id
            }
        }
        temperature {
            command $id [list "option temp=[lindex $args 0]"]
        }
        setting {
            set setting [lindex $args 0]
            if {$setting ni {high low}} {
                return -code error -errorcode {TRIM USAGE} "trim: unknown setting \"$setting\""
            }
            dict set state($id) high [expr {$setting eq "high"}]
            drive_logic $id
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
    set high    [dict get $state($id) high]
    set release [dict get $state($id) -release]
    set commands {}
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend commands "alter vt$bit dc=$level"
    }
    lappend commands "alter vhigh dc=[expr {$high ? $vdd : 0}]"

    # pd starts high in every run, so each reading is a power-up
    set low [expr {[dict get $state($id) powerdown] ? $vdd : 0}]
    lappend commands "alter @vpd\[pulse\] = \[ $vdd $low $release 10n 10n 1 2 \]"
    command $id $commands
}

# A source the deck lacks only gets an error line from ngspice, so every
# setting command is checked, or a part would be read with its logic unset.
proc ::trim::ngspice::command {id commands} {
    foreach line [send $id $commands] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            return -code error -errorcode {TRIM INSTRUMENT} "trim: ngspice refused a setting: [string trim $line]"
        }
    }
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
