# ----------------------------------------------------------------------------
# envelope.test  tests of the envelope records and their measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools envelope.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A tone of amplitude a at bin k of n points
proc tone {n k a} {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set index 0} {$index < $n} {incr index} {
        set angle [expr {2.0 * $pi * $k * $index / $n}]
        lappend record [list [expr {$a * cos($angle)}] [expr {$a * sin($angle)}]]
    }
    return $record
}

proc add {one two} {
    lmap x $one y $two {list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]}
}

# ----------------------------------------------------------------------------
# FFT
# ----------------------------------------------------------------------------

test fft-1 {a positive tone lands in its own bin with n times its amplitude} -body {
    set spectrum [envelope::fft [tone 16 3 0.5]]
    lassign [lindex $spectrum 3] re im
    lassign [lindex $spectrum 13] other
    list [near $re 8.0 1e-9] [near $im 0.0 1e-9] [near $other 0.0 1e-9]
} -result {1 1 1}

test fft-2 {a negative tone lands in the upper half} -body {
    set spectrum [envelope::fft [tone 16 -3 0.5]]
    list [near [lindex $spectrum 13 0] 8.0 1e-9] [near [lindex $spectrum 3 0] 0.0 1e-9]
} -result {1 1}

test fft-3 {the inverse gives the record back, n times over} -body {
    set record {{1 0} {0.5 -0.25} {0 2} {-1 1}}
    set back [envelope::fft [envelope::fft $record] 1]
    list [near [lindex $back 1 0] 2.0 1e-9] [near [lindex $back 1 1] -1.0 1e-9] [near [lindex $back 2 1] 8.0 1e-9]
} -result {1 1 1}

test fft-4 {a length that is not a power of two fails} -body {
    envelope::fft {{1 0} {0 0} {0 0}}
} -returnCodes error -match glob -result {*power of two*}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

test gfsk-1 {GFSK has a constant envelope and turns h pi per symbol on balance} -body {
    lassign [envelope::gfsk 200 8 0.5 0.5 7] record phases
    set sum 0
    foreach bit [envelope::bits 200 7] {
        incr sum [expr {2 * $bit - 1}]
    }
    list [near [envelope::papr $record] 0.0 1e-9] [near [lindex $phases end] [expr {acos(-1.0) * 0.5 * $sum}] 1.6]
} -result {1 1}

test gfsk-2 {the same seed gives the same record, another seed another} -body {
    lassign [envelope::gfsk 50 4 0.5 0.5 3] one
    lassign [envelope::gfsk 50 4 0.5 0.5 3] two
    lassign [envelope::gfsk 50 4 0.5 0.5 4] three
    list [expr {$one eq $two}] [expr {$one eq $three}]
} -result {1 0}

test ofdm-1 {OFDM has unit power, a PAPR of 6 dB or more, and demodulates exactly} -body {
    lassign [envelope::ofdm 20 64 256 64 16 5] record sent bins
    set received [envelope::demodulate $record 256 64 $bins]
    list [llength $record] [near [envelope::power $record] 1.0 0.01] [expr {[envelope::papr $record] >= 6.0}] \
        [expr {[envelope::evm $received [concat {*}$sent]] < 1e-6}]
} -result {6400 1 1 1}

test papr-1 {one pulse in four samples is 6.02 dB} -body {
    near [envelope::papr {{1 0} {0 0} {0 0} {0 0}}] 6.0206 1e-4
} -result 1

# ----------------------------------------------------------------------------
# Spectrum and adjacent channels
# ----------------------------------------------------------------------------

test spectrum-1 {the bins sum to the record's power} -body {
    set record [add [tone 4096 0 1.0] [tone 4096 512 0.1]]
    set sum 0.0
    foreach pair [envelope::spectrum $record 8e6 512] {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    near $sum 1.01 0.01
} -result 1

test acpr-1 {a tone 20 dB down at +1 MHz is the upper channel, not the lower} -body {
    set record [add [tone 4096 0 1.0] [tone 4096 512 0.1]]
    lassign [envelope::acpr [envelope::spectrum $record 8e6 512] 1e6 1e6] lower upper
    list [near $upper -20.0 0.1] [expr {$lower < -60.0}]
} -result {1 1}

test acpr-2 {a channel outside the spectrum fails} -body {
    envelope::acpr [envelope::spectrum [tone 1024 0 1.0] 1e6 256] 1e5 2e6
} -returnCodes error -match glob -result {*no bin*}

# ----------------------------------------------------------------------------
# EVM and phase error
# ----------------------------------------------------------------------------

# Twice the reference plus an error of 0.2 across each symbol: the gain
# comes out as 2 and the EVM as 0.2 / 2
test evm-1 {a known error after a gain of 2 is 10 %} -body {
    set reference {{1 0} {-1 0} {0 1} {0 -1}}
    set received {{2 0.2} {-2 0.2} {0.2 2} {0.2 -2}}
    near [envelope::evm $received $reference] 10.0 1e-9
} -result 1

test evm-2 {unequal lengths fail} -body {
    envelope::evm {{1 0} {0 1}} {{1 0} {0 1} {1 1}}
} -returnCodes error -match glob -result {*as many received symbols*}

test evm-3 {a garbled symbol fails} -body {
    envelope::evm {{1 0} {0 abc}} {{1 0} {0 1}}
} -returnCodes error -match glob -result {*'abc' is not a finite number*}

test phase-1 {a constant rotation is no phase error} -body {
    set phases {0.0 0.5 1.0 1.5}
    set record [lmap phase $phases {list [expr {cos($phase + 0.3)}] [expr {sin($phase + 0.3)}]}]
    near [envelope::phase_error $record $phases] 0.0 1e-9
} -result 1

test phase-2 {alternate steps of 2 degrees either side are 2 degrees rms} -body {
    set step [expr {2.0 * acos(-1.0) / 180.0}]
    set phases {0.0 0.5 1.0 1.5}
    set record {}
    foreach phase $phases sign {1 -1 1 -1} {
        set angle [expr {$phase + $sign * $step}]
        lappend record [list [expr {3.0 * cos($angle)}] [expr {3.0 * sin($angle)}]]
    }
    near [envelope::phase_error $record $phases] 2.0 1e-9
} -result 1

test phase-3 {a sample of zero amplitude fails} -body {
    envelope::phase_error {{1 0} {0 0}} {0 0}
} -returnCodes error -match glob -result {*zero amplitude*}

test demodulate-1 {a record of part of a symbol fails} -body {
    envelope::demodulate [tone 300 0 1.0] 256 64 {1 2}
} -returnCodes error -match glob -result {*not whole symbols*}

cleanupTests
