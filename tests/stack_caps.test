# ----------------------------------------------------------------------------
# stack_caps.test  tests of the gate capacitor calculator
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools stack_caps.tcl]
source $tool

proc femto {values} {
    lmap value $values {format %.1f [expr {$value * 1e15}]}
}

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Dissertation check values (Table 3.1, 160 um nMOS, R_opt 13.75 ohm)
# ----------------------------------------------------------------------------

set table31 {-gm 216m -cgs 130f -ropt 13.75 -stages 3}

test table31-no-cgd {C2 66 fF and C3 26 fF without Cgd} -body {
    lassign [stack_caps::compute [dict merge $table31 {-cgd 0}]] c2 c3
    list [within [expr {$c2 * 1e15}] 66 1] [within [expr {$c3 * 1e15}] 26 1]
} -result {1 1}

test table31-with-cgd {C2 118 fF and C3 47 fF with Cgd = 0.2 Cgs} -body {
    lassign [stack_caps::compute [dict merge $table31 {-cgd 26f}]] c2 c3
    list [within [expr {$c2 * 1e15}] 118 1.5] [within [expr {$c3 * 1e15}] 47 1]
} -result {1 1}

test table31-ratio {Cgd raises C2 by about 1.79} -body {
    lassign [stack_caps::compute [dict merge $table31 {-cgd 0}]]   bare
    lassign [stack_caps::compute [dict merge $table31 {-cgd 26f}]] full
    within [expr {$full / $bare}] 1.79 0.02
} -result 1

# A swapped k would give C3 > C2; a dropped (1 + gm R_opt) gives C2 = 79 fF.
test ordering {C_k falls with k} -body {
    set caps [stack_caps::compute {-gm 60m -cgs 390f -cgd 100f -ropt 37.5}]
    expr {[lindex $caps 0] > [lindex $caps 1] && [lindex $caps 1] > [lindex $caps 2]}
} -result 1

test node-capacitance {node capacitance adds to Cgs} -body {
    femto [stack_caps::compute {-gm 60m -cgs 390f -cgd 100f -ropt 37.5
        -cnode {440f 285f 230f}}]
} -result {924.0 285.7 164.3}

test per-device-gm {one gm per device} -body {
    femto [stack_caps::compute {-gm {40m 60m 80m} -cgs 400f -cgd 0 -ropt 37.5}]
} -result {800.0 114.3 50.0}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test low-gain {gm R_opt = 0.92 is refused} -body {
    stack_caps::compute {-gm 24.5m -cgs 390f -cgd 100f -ropt 37.5}
} -returnCodes error -errorCode {STACK_CAPS GAIN} -match glob \
  -result {*device 2 has (k-1) gm R_opt - 1 = -0.081*}

test marginal-gain {denominator 0.4 at k = 2 is refused} -body {
    stack_caps::compute {-gm 37.333m -cgs 390f -cgd 100f -ropt 37.5}
} -returnCodes error -errorCode {STACK_CAPS GAIN} -match glob -result {*device 2*}

test missing-input {a missing Cgd is refused} -body {
    stack_caps::compute {-gm 60m -cgs 390f -ropt 37.5}
} -returnCodes error -errorCode {STACK_CAPS INPUT} -result {stack_caps: missing -cgd}

test garbled-input {a garbled gm is refused} -body {
    stack_caps::compute {-gm 6O0m -cgs 390f -cgd 100f -ropt 37.5}
} -returnCodes error -errorCode {STACK_CAPS INPUT} -match glob -result {*gm is not a number*}

test wrong-count {two values for three devices are refused} -body {
    stack_caps::compute {-gm {60m 70m} -cgs 390f -cgd 100f -ropt 37.5}
} -returnCodes error -errorCode {STACK_CAPS INPUT} -match glob -result {*needs 1 or 3 values*}

test negative-capacitance {a negative Cgs is refused} -body {
    stack_caps::compute {-gm 60m -cgs -390f -cgd 100f -ropt 37.5}
} -returnCodes error -errorCode {STACK_CAPS INPUT} -match glob -result {*needed*}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test command-line {prints C2..C4} -body {
    exec [info nameofexecutable] $tool --gm 60m --cgs 390f --cgd 100f --ropt 37.5
} -result "C2 = 572.0 fF\nC3 = 204.3 fF\nC4 = 124.3 fF"

test command-line-refusal {exits non-zero on a low gain} -body {
    list [catch {exec [info nameofexecutable] $tool --gm 24.5m --cgs 390f \
        --cgd 100f --ropt 37.5} message] [string match *widen* $message]
} -result {1 1}

test command-line-unknown {an unknown option is refused} -body {
    catch {exec [info nameofexecutable] $tool --gm 60m --rtop 150} message
    string match {*unknown option --rtop*} $message
} -result 1

cleanupTests
