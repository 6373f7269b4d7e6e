# ----------------------------------------------------------------------------
# runs.test  tests of the carrier deck writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools runs.tcl]

set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set folder [makeDirectory decks]
set options [dict create folder $folder f0 2.44e9 cycles 450 code 8 high 1 source 50.0 saved {v(rf_out)}]

proc deck {name options} {
    set stream [open [runs::write_deck $name "deck $name" 0 $options] r]
    set text [read $stream]
    close $stream
    return $text
}

# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

test solver-1 {a deck with the KLU solver asks for it once, ahead of the analysis} -body {
    set text [deck klu [dict replace $options solver klu]]
    list [regexp -all -line {^\.option klu$} $text] \
        [expr {[string first ".option klu" $text] < [string first "tran " $text]}]
} -result {1 1}

test solver-2 {a deck without a solver keeps ngspice's default} -body {
    regexp -line {^\.option} [deck plain $options]
} -result 0

test solver-3 {a solver that ngspice lacks fails} -body {
    deck garbled [dict replace $options solver kul]
} -returnCodes error -match glob -result {*solver is klu or sparse, not 'kul'}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

test options-1 {a deck without its carrier length fails} -body {
    deck short [dict remove $options cycles]
} -returnCodes error -result {a carrier deck needs cycles}

test options-2 {a run at another battery sets it ahead of the netlist, and the corner's run does not} -body {
    set moved [deck moved [dict replace $options vbat 2.4]]
    list [regexp -line {^\.param vbat = 2.4$} $moved] \
        [expr {[string first ".param vbat" $moved] < [string first "cells.spice" $moved]}] \
        [regexp -line {^\.param vbat} [deck corner $options]]
} -result {1 1 0}

removeDirectory decks
cleanupTests
