# ----------------------------------------------------------------------------
# trim.test  tests of the bias trim procedure
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. trim trim.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc chosen {result} {
    return [list [dict get $result code] [format %.4e [dict get $result current]]]
}

# Search one setting of a case file and return the chosen code and reading.
proc search_case {name {setting high}} {
    set instrument [trim::table::open [case $name]]
    try {
        set result [trim::search $instrument $setting]
    } finally {
        {*}$instrument close
    }
    return [chosen $result]
}

# Search both settings of a case file, each with its code and reading.
proc settings_case {name} {
    set instrument [trim::table::open [case $name]]
    try {
        set result [trim::search_settings $instrument]
    } finally {
        {*}$instrument close
    }
    set codes {}
    dict for {setting found} $result {
        lappend codes $setting [chosen $found]
    }
    return $codes
}

# Open a case file that must fail, run the search command on it and
# return the error code.
proc failure_of {name search args} {
    try {
        set instrument [trim::table::open [case $name]]
        {*}$search $instrument {*}$args
    } trap {TRIM} {message options} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    } finally {
        if {[info exists instrument]} {
            {*}$instrument close
        }
    }
    return passed
}

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

# ----------------------------------------------------------------------------
# Tables that pass
# ----------------------------------------------------------------------------

test known-answer {ideal DAC 4% low trims to code 9} -body {
    search_case trim_known_answer.txt
} -result {9 1.9968e-03}

test near-tie-upper {the upper code is 0.7% off, the lower 0.85%} -body {
    search_case trim_near_tie_upper.txt
} -result {8 2.0140e-03}

test near-tie-upper-reversed {same table written from code 15 down} -body {
    search_case trim_near_tie_upper_reversed.txt
} -result {8 2.0140e-03}

test near-tie-lower {the lower code is 0.6% off, the upper 0.75%} -body {
    search_case trim_near_tie_lower.txt
} -result {7 1.9880e-03}

test near-tie-lower-reversed {same table written from code 15 down} -body {
    search_case trim_near_tie_lower_reversed.txt
} -result {7 1.9880e-03}

test edge-code15 {a part near the top of the range passes at code 15} -body {
    lassign [search_case trim_edge_code15.txt] code current
    list $code [within $current 2.0e-3 0.02]
} -result {15 1}

test exact-tie {an exact tie takes the lower code} -body {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table $code [expr {1.6e-3 + 0.05e-3 * $code}]
    }
    lset table 15 1.975e-3
    lset table 17 2.025e-3
    dict get [trim::pick $table high] code
} -result 7

# ----------------------------------------------------------------------------
# Tables that must fail
# ----------------------------------------------------------------------------

test truncated {a table that stops at code 11} -body {
    failure_of trim_truncated.txt trim::search high
} -match glob -result {TRUNCATED {*code 12, 13, 14, 15}}

test garbled {a letter inside a reading} -body {
    failure_of trim_garbled.txt trim::search high
} -match glob -result {GARBLED {*"1.8O2e-3" at code 6*}}

test open-reference {every reading 2 uA, as with iref open} -body {
    failure_of trim_open_reference.txt trim::search high
} -match glob -result {NOT_RISING *}

test falling {current falls with the code} -body {
    failure_of trim_falling.txt trim::search high
} -match glob -result {NOT_RISING *}

test reference-low {0.88 to 1.66 mA, 17% low at code 15} -body {
    failure_of trim_reference_low.txt trim::search high
} -match glob -result {OUT_OF_RANGE {*code 15 reads 1.660 mA, -17.0% from 2.000 mA}}

test reference-high {2.35 to 4.4 mA, 17.5% high at code 0} -body {
    failure_of trim_reference_high.txt trim::search high
} -match glob -result {OUT_OF_RANGE {*code 0 reads 2.350 mA, 17.5% from 2.000 mA}}

test off-target {steps of 7%, best code 7 is 3.25% low} -body {
    failure_of trim_off_target.txt trim::search high
} -match glob -result {OFF_TARGET {*code 7 reads 1.935 mA, -3.2% from 2.000 mA}}

test duplicate-code {a code read twice} -body {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table $code [expr {1.4e-3 + 0.08e-3 * $code}]
    }
    lappend table 8 2.0e-3
    catch {trim::pick $table high} message options
    dict get $options -errorcode
} -result {TRIM GARBLED}

# ----------------------------------------------------------------------------
# Two settings
# ----------------------------------------------------------------------------

test settings-known-answer {high 4% low trims to code 9, low 6% high to code 7} -body {
    settings_case trim_settings_known_answer.txt
} -result {high {9 1.9968e-03} low {7 1.0176e-03}}

test settings-upper-lower {high takes its upper code at 0.7% over 0.85%, low its lower at 0.6% over 0.75%} -body {
    settings_case trim_settings_upper_lower.txt
} -result {high {8 2.0140e-03} low {5 9.9400e-04}}

test settings-upper-lower-low-first-reversed {same tables, low section first, codes from 15 down} -body {
    settings_case trim_settings_upper_lower_low_first_reversed.txt
} -result {high {8 2.0140e-03} low {5 9.9400e-04}}

test settings-lower-upper-low-first {high takes its lower code at 0.6% over 0.75%, low its upper at 0.7% over 0.85%, low section first} -body {
    settings_case trim_settings_lower_upper_low_first.txt
} -result {high {7 1.9880e-03} low {10 1.0070e-03}}

test settings-lower-upper-reversed {same tables, high section first, codes from 15 down} -body {
    settings_case trim_settings_lower_upper_reversed.txt
} -result {high {7 1.9880e-03} low {10 1.0070e-03}}

test settings-single-table {a file without setting lines reads the same in both settings} -body {
    set instrument [trim::table::open [case trim_known_answer.txt]]
    try {
        set high [trim::sweep $instrument high]
        set low  [trim::sweep $instrument low]
    } finally {
        {*}$instrument close
    }
    list [expr {$high eq $low}] [llength $high]
} -result {1 32}

test settings-truncated {the low table stops at code 11} -body {
    failure_of trim_settings_truncated.txt trim::search_settings
} -result {TRUNCATED {trim: low setting: no reading at code 12, 13, 14, 15}}

test settings-garbled {a letter inside a reading of the low table} -body {
    failure_of trim_settings_garbled.txt trim::search_settings
} -match glob -result {GARBLED {*low setting: reading "1.O600e-03" at code 8*}}

test low-table-high-target {the low setting's readings held to the high target} -body {
    set instrument [trim::table::open [case trim_settings_known_answer.txt]]
    try {
        set table [trim::sweep $instrument low]
    } finally {
        {*}$instrument close
    }
    catch {trim::pick $table high} message options
    list [lindex [dict get $options -errorcode] 1] $message
} -result {OUT_OF_RANGE {trim: high setting: part outside the trim range: code 15 reads 1.357 mA, -32.2% from 2.000 mA}}

test settings-stuck-low {a part that reads its low currents in both settings} -body {
    failure_of trim_settings_stuck_low.txt trim::search_settings
} -result {OUT_OF_RANGE {trim: high setting: part outside the trim range: code 15 reads 1.357 mA, -32.2% from 2.000 mA}}

test settings-mixed {readings before the first setting line} -body {
    failure_of trim_settings_mixed.txt trim::search_settings
} -match glob -result {GARBLED {*readings before the first setting line}}

test settings-repeated {the high section opened twice} -body {
    failure_of trim_settings_repeated.txt trim::search_settings
} -match glob -result {GARBLED {*line 19: setting high opened twice}}

test settings-unknown {a setting that is neither high nor low} -body {
    set instrument [trim::table::open [case trim_settings_known_answer.txt]]
    try {
        set outcome {}
        foreach script {
            {trim::pick {0 1e-3} medium}
            {trim::search $instrument medium}
            {{*}$instrument setting medium}
        } {
            catch $script message options
            lappend outcome [dict get $options -errorcode]
        }
    } finally {
        {*}$instrument close
    }
    set outcome
} -result {{TRIM USAGE} {TRIM USAGE} {TRIM USAGE}}

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

test search-sequence {conditions and power-up come before the first reading, codes 0 to 15 in order} -body {
    set instrument [trim::table::open [case trim_known_answer.txt]]
    trim::search $instrument high
    set log [{*}$instrument log]
    {*}$instrument close
    set first [lsearch -exact $log ibat]
    set setup [lrange $log 0 [expr {$first - 2}]]
    set codes {}
    foreach entry $log {
        if {[lindex $entry 0] eq "code"} {
            lappend codes [lindex $entry 1]
        }
    }
    list [lsort $setup] $codes [llength [lsearch -all -exact $log ibat]]
} -result {{{powerdown 0} {setting high} {supply vbat 3.0} {supply vdd 1.80} {temperature 25}} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 16}

test settings-sequence {high is searched first, and each setting is set before its power-up and readings} -body {
    set instrument [trim::table::open [case trim_settings_known_answer.txt]]
    trim::search_settings $instrument
    set log [{*}$instrument log]
    {*}$instrument close
    set steps {}
    foreach entry $log {
        switch -- [lindex $entry 0] {
            code {}
            ibat {
                if {[lindex $steps end 0] ne "readings"} {
                    lappend steps {readings 0}
                }
                lset steps end 1 [expr {[lindex $steps end 1] + 1}]
            }
            default {
                lappend steps $entry
            }
        }
    }
    set steps
} -result {{supply vdd 1.80} {supply vbat 3.0} {temperature 25} {setting high} {powerdown 0} {readings 16} {supply vdd 1.80} {supply vbat 3.0} {temperature 25} {setting low} {powerdown 0} {readings 16}}

test final-sequence {each final reading keeps its setting's code and applies the corner} -body {
    set instrument [trim::table::open [case trim_settings_known_answer.txt]]
    set result [trim::run $instrument {{vdd 1.62 vbat 2.4 temp 85}}]
    set log [{*}$instrument log]
    {*}$instrument close
    list [lrange $log end-13 end-7] [lrange $log end-6 end] \
        [dict get $result high finals] [dict get $result low finals]
} -result {{{code 9} {setting high} {supply vdd 1.62} {supply vbat 2.4} {temperature 85} {powerdown 0} ibat} {{code 7} {setting low} {supply vdd 1.62} {supply vbat 2.4} {temperature 85} {powerdown 0} ibat} {{vdd 1.62 vbat 2.4 temp 85} 1.9968e-03} {{vdd 1.62 vbat 2.4 temp 85} 1.0176e-03}}

# ----------------------------------------------------------------------------
# ngspice back-end
# ----------------------------------------------------------------------------

test ngspice-search {known-answer deck: high 1.43 mA + 80 uA per code picks 7, low 0.61 mA + 40 uA picks 10} -body {
    set instrument [trim::ngspice::open [case trim_ngspice_stub.spice]]
    try {
        set result [trim::run $instrument {{vdd 1.62 vbat 3.6 temp 85}}]
    } finally {
        {*}$instrument close
    }
    set outcome {}
    foreach {setting expected} {high 1.99e-3 low 1.01e-3} {
        set found [dict get $result $setting]
        set final [lindex [dict get $found finals] 1]
        lappend outcome $setting [dict get $found code] [within [dict get $found current] $expected 1e-4] \
            [within $final [expr {$expected * 1.2 * 1.06}] 1e-4]
    }
    set outcome
} -result {high 7 1 1 low 10 1 1}

test ngspice-setting {vhigh follows the setting back and forth at code 8} -body {
    set instrument [trim::ngspice::open [case trim_ngspice_stub.spice]]
    try {
        {*}$instrument supply vdd 1.8
        {*}$instrument supply vbat 3.0
        {*}$instrument temperature 25
        {*}$instrument code 8
        {*}$instrument powerdown 0
        set outcome {}
        foreach {setting expected} {low 0.93e-3 high 2.07e-3 low 0.93e-3} {
            {*}$instrument setting $setting
            lappend outcome $setting [within [{*}$instrument ibat] $expected 1e-4]
        }
    } finally {
        {*}$instrument close
    }
    set outcome
} -result {low 1 high 1 low 1}

test ngspice-rail {vhigh and the trim bits follow a core rail far from 1.8 V} -body {
    set instrument [trim::ngspice::open [case trim_ngspice_stub.spice]]
    try {
        {*}$instrument temperature 25
        {*}$instrument code 8
        {*}$instrument setting high
        {*}$instrument powerdown 0
        {*}$instrument supply vdd 4.0
        set reading [{*}$instrument ibat]
    } finally {
        {*}$instrument close
    }
    within $reading 2.07e-3 1e-4
} -result 1

test ngspice-no-setting-source {a deck without vhigh fails the setting} -body {
    set instrument [trim::ngspice::open [case trim_ngspice_no_setting.spice]]
    try {
        {*}$instrument setting low
    } trap {TRIM INSTRUMENT} {message} {
        set outcome $message
    } finally {
        {*}$instrument close
    }
    set outcome
} -match glob -result {*refused a setting: Error:*vhigh}

test ngspice-powerdown {power-down reads only the deck's 1 Gohm leak} -body {
    set instrument [trim::ngspice::open [case trim_ngspice_stub.spice]]
    try {
        {*}$instrument code 8
        {*}$instrument powerdown 1
        set reading [{*}$instrument ibat]
    } finally {
        {*}$instrument close
    }
    within $reading 3e-9 0.01
} -result 1

test ngspice-missing-deck {a deck that does not load fails the reading} -body {
    set instrument [trim::ngspice::open [case trim_no_such_deck.spice]]
    try {
        {*}$instrument ibat
    } trap {TRIM INSTRUMENT} {} {
        set outcome failed
    } finally {
        {*}$instrument close
    }
    set outcome
} -result failed

test ngspice-short-window {a reading whose window lies outside the transient fails} -body {
    set instrument [trim::ngspice::open [case trim_ngspice_stub.spice] -stop 1u -from 3u]
    try {
        {*}$instrument code 8
        {*}$instrument powerdown 0
        {*}$instrument ibat
    } trap {TRIM INSTRUMENT} {} {
        set outcome failed
    } finally {
        {*}$instrument close
    }
    set outcome
} -result failed

cleanupTests
