# ----------------------------------------------------------------------------
# merge_fingers.test  tests of the finger merger for extracted netlists
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools merge_fingers.tcl]

set fingers {* two devices, fingers in both orientations
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.5 ps=3.0 w=2.5 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.2 as=0.4 ps=2.8 w=2.5 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.0 as=0.5 ps=3.0 w=2.5 l=0.15
X3 d g2 s b sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X4 g s b sky130_fd_pr__res_high_po_5p73 l=0.51
C0 d s 1e-15
.ends cell
}

proc device {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

test merge-1 {three fingers of one device become one with nf and summed areas} -body {
    device [merge_fingers::merge $fingers] X0
} -result {X0 d g s b sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.5 as=1.6 pd=10.6 ps=9.2}

test merge-2 {a finger with its ends swapped joins with its areas swapped} -body {
    lrange [device [merge_fingers::merge $fingers] X0] 9 10
} -result {ad=1.5 as=1.6}

test merge-3 {another gate net stays a device of its own} -body {
    device [merge_fingers::merge $fingers] X3
} -result {X3 d g2 s b sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.4 as=0.4 pd=2.8 ps=2.8}

test merge-4 {resistors, capacitors and the subcircuit lines are kept} -body {
    set merged [merge_fingers::merge $fingers]
    list [expr {[device $merged X4] ne ""}] [expr {[device $merged C0] ne ""}] \
        [regexp -line {^\.ends cell$} $merged] [regexp -all -line {^X} $merged]
} -result {1 1 1 3}

test merge-5 {a garbled parameter fails} -body {
    merge_fingers::merge [string map {w=2.5 w=2,5} $fingers]
} -returnCodes error -match glob -result {*unreadable parameter*}

test merge-6 {a device without its junction areas fails} -body {
    merge_fingers::merge [string map {{ad=0.4 pd=2.8 as=0.5 ps=3.0 } {}} $fingers]
} -returnCodes error -match glob -result {*no ad*}

test merge-7 {a netlist without a subcircuit fails} -body {
    merge_fingers::merge "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.5 ps=3.0 w=2.5 l=0.15"
} -returnCodes error -match glob -result {*no .subckt*}

test merge-8 {a missing netlist fails} -body {
    merge_fingers::main [list /nonexistent/cell.spice [file join [temporaryDirectory] merged.spice]]
} -returnCodes error -match glob -result {*no netlist*}

test merge-9 {the two sides of a transmission gate stay two devices} -body {
    set gate {.subckt cell a b on off vss vdd
X0 a on b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=5 l=0.15
X1 b on a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=5 l=0.15
X2 b off a vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=5 l=0.15
X3 a off b vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=5 l=0.15
.ends cell
}
    set merged [merge_fingers::merge $gate]
    list [device $merged X0] [device $merged X2]
} -result {{X0 a on b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=0.8 as=0.8 pd=5.6 ps=5.6} {X2 a off b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=0.8 as=0.8 pd=5.6 ps=5.6}}

cleanupTests
