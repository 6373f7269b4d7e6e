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

# Search a case file and return the chosen code and reading.
proc search_case {name} {
    set instrument [trim::table::open [case $name]]
    try {
        set result [trim::search $instrument]
    } finally {
        {*}$instrument close
    }
    return [list [dict get $result code] [format %.4e [dict get $result current]]]
}

# Search a case file that must fail and return its error code.
proc failure_of {name} {
    set instrument [trim::table::open [case $name]]
    try {
        trim::search $instrument
    } trap {TRIM} {message options} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    } finally {
        {*}$instrument close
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
    dict get [trim::pick $table] code
} -result 7

# ----------------------------------------------------------------------------
# Tables that must fail
# ----------------------------------------------------------------------------

test truncated {a table that stops at code 11} -body {
    failure_of trim_truncated.txt
} -match glob -result {TRUNCATED {*code 12, 13, 14, 15}}

test garbled {a letter inside a reading} -body {
    failure_of trim_garbled.txt
} -match glob -result {GARBLED {*"1.8O2e-3" at code 6*}}

test open-reference {every reading 2 uA, as with iref open} -body {
    failure_of trim_open_reference.txt
} -match glob -result {NOT_RISING *}

test falling {current falls with the code} -body {
    failure_of trim_falling.txt
} -match glob -result {NOT_RISING *}

test reference-low {0.88 to 1.66 mA, 17% low at code 15} -body {
    failure_of trim_reference_low.txt
} -match glob -result {OUT_OF_RANGE {*code 15 reads 1.660 mA, -17.0% from 2.000 mA}}

test reference-high {2.35 to 4.4 mA, 17.5% high at code 0} -body {
    failure_of trim_reference_high.txt
} -match glob -result {OUT_OF_RANGE {*code 0 reads 2.350 mA, 17.5% from 2.000 mA}}

test off-target {steps of 7%, best code 7 is 3.25% low} -body {
    failure_of trim_off_target.txt
} -match glob -result {OFF_TARGET {*code 7 reads 1.935 mA, -3.2% from 2.000 mA}}

test duplicate-code {a code read twice} -body {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table $code [expr {1.4e-3 + 0.08e-3 * $code}]
    }
    lappend table 8 2.0e-3
    catch {trim::pick $table} message options
    dict get $options -errorcode
} -result {TRIM GARBLED}

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

test search-sequence {conditions and power-up come before the first reading, codes 0 to 15 in order} -body {
    set instrument [trim::table::open [case trim_known_answer.txt]]
    trim::search $instrument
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
} -result {{{powerdown 0} {supply vbat 3.0} {supply vdd 1.80} {temperature 25}} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 16}

test final-sequence {the final reading keeps the code and applies the corner} -body {
    set instrument [trim::table::open [case trim_known_answer.txt]]
    set result [trim::run $instrument {{vdd 1.62 vbat 2.4 temp 85}}]
    set log [{*}$instrument log]
    {*}$instrument close
    list [lrange $log end-5 end] [dict get $result finals]
} -result {{{code 9} {supply vdd 1.62} {supply vbat 2.4} {temperature 85} {powerdown 0} ibat} {{vdd 1.62 vbat 2.4 temp 85} 1.9968e-03}}

# ----------------------------------------------------------------------------
# ngspice back-end
# ----------------------------------------------------------------------------

test ngspice-search {known-answer deck: 1.43 mA + 80 uA per code picks 7} -body {
    set instrument [trim::ngspice::open [case trim_ngspice_stub.spice]]
    try {
        set result [trim::run $instrument {{vdd 1.62 vbat 3.6 temp 85}}]
    } finally {
        {*}$instrument close
    }
    set final [lindex [dict get $result finals] 1]
    list [dict get $result code] [within [dict get $result current] 1.99e-3 1e-4] \
        [within $final [expr {1.99e-3 * 1.2 * 1.06}] 1e-4]
} -result {7 1 1}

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
