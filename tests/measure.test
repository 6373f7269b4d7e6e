# ----------------------------------------------------------------------------
# measure.test  tests of the bench measurement procedures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools measure.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A cosine of amplitude a and phase p (degrees) at f, with a second harmonic
# of amplitude a2, sampled on uneven steps as a simulator would
proc signal {f a p a2 periods} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set time 0.0
    set step [expr {1.0 / ($f * 97.0)}]
    set index 0
    while {$time <= $periods / $f} {
        lappend times $time
        lappend values [expr {$a * cos(2 * $pi * $f * $time + $p * $pi / 180) + $a2 * cos(4 * $pi * $f * $time)}]
        set time [expr {$time + $step * (0.6 + 0.8 * (($index * 7) % 5) / 4.0)}]
        incr index
    }
    return [list $times $values]
}

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

test harmonic-1 {fundamental amplitude and phase of a known cosine} -body {
    lassign [signal 2.44e9 1.5 30 0.3 12] times values
    lassign [measure::harmonic $times $values 2.44e9 1 10] amplitude phase
    list [near $amplitude 1.5 0.005] [near $phase 30 0.5]
} -result {1 1}

test harmonic-2 {second harmonic apart from the fundamental} -body {
    lassign [signal 2.44e9 1.5 30 0.3 12] times values
    lassign [measure::harmonic $times $values 2.44e9 2 10] amplitude
    near $amplitude 0.3 0.005
} -result 1

test harmonic-3 {a record shorter than the asked cycles fails} -body {
    lassign [signal 2.44e9 1.0 0 0 5] times values
    measure::harmonic $times $values 2.44e9 1 10
} -returnCodes error -match glob -result {*shorter than*}

test harmonic-4 {unequal lists fail} -body {
    measure::harmonic {0 1e-10 2e-10} {0 1} 2.44e9 1 1
} -returnCodes error -match glob -result {*as many values*}

# ----------------------------------------------------------------------------
# Averages, peaks and settling
# ----------------------------------------------------------------------------

test mean-1 {mean of a ramp from 0 to 2 is 1} -body {
    near [measure::mean {0 1 2} {0 1 2} 0 2] 1.0 1e-9
} -result 1

test mean-2 {mean of a ramp over its second half} -body {
    near [measure::mean {0 1 2} {0 1 2} 1 2] 1.5 1e-9
} -result 1

test peak-1 {peak magnitude takes a negative swing} -body {
    measure::peak {0 1 2 3} {0.5 -1.7 1.2 0.1} 0 3
} -result 1.7

test peak-2 {peak outside the window is ignored} -body {
    measure::peak {0 1 2 3} {0.5 -1.7 1.2 0.1} 2 3
} -result 1.2

test settle-1 {settling of a step into a 5 % band} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set values {0 0 0.5 0.8 0.9 0.94 0.97 0.99 1.0 1.0 1.0}
    measure::settle $times $values 1 0.05
} -result 5

test settle-2 {a record that never settles fails} -body {
    measure::settle {0 1 2 3} {0 1 0 1} 0 0.05
} -returnCodes error -match glob -result {*never settles*}

# ----------------------------------------------------------------------------
# Edges and ranges of logic lines
# ----------------------------------------------------------------------------

test crossing-1 {a rising edge is found at its interpolated time} -body {
    set time [measure::crossing {0 1 2 3 4} {0 0 0.4 1.6 1.8} 0.9 1]
    near $time 2.41667 1e-4
} -result 1

test crossing-2 {a falling edge is told from a rising one} -body {
    set times {0 1 2 3 4 5}
    set values {1.8 1.8 0 0 1.8 1.8}
    list [measure::crossing $times $values 0.9 -1] [measure::crossing $times $values 0.9 1]
} -result {1.5 3.5}

test crossing-3 {a line that never crosses gives no time} -body {
    measure::crossing {0 1 2} {1.8 1.7 1.8} 0.9 -1
} -result {}

test crossing-4 {a garbled value fails} -body {
    measure::crossing {0 1 2} {0 x 1.8} 0.9 1
} -returnCodes error -match glob -result {*not a finite number*}

test crossing-5 {a direction other than 1 or -1 fails} -body {
    measure::crossing {0 1 2} {0 1 1.8} 0.9 2
} -returnCodes error -match glob -result {*direction*}

test range-1 {the range counts only the points from start} -body {
    measure::range_from {0 1 2 3 4} {0 1.8 1.7 1.75 1.79} 2
} -result {1.7 1.79}

test range-2 {a dip after start is the least value whatever its order} -body {
    list [measure::range_from {0 1 2 3} {1.8 1.8 0.2 1.8} 1] [measure::range_from {0 1 2 3} {1.8 0.2 1.8 1.8} 1]
} -result {{0.2 1.8} {0.2 1.8}}

test range-3 {a start after the record fails} -body {
    measure::range_from {0 1 2} {0 1 1} 3
} -returnCodes error -match glob -result {*after the end*}

test range-4 {a truncated record fails} -body {
    measure::range_from {0 1 2} {0 1} 0
} -returnCodes error -match glob -result {*as many values as times*}

# Two stacked devices from known cosines: M1's drain 0.5 V, its gate 0.3 V
# leading by 90 degrees; M2's drain 1.2 V in phase with M1's, over M1's drain
proc stacked {} {
    set pi [expr {acos(-1.0)}]
    set table [dict create time {} d1 {} g1 {} d2 {} g2 {}]
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 5e-12}]
        set angle [expr {2 * $pi * 2.44e9 * $time}]
        dict lappend table time $time
        dict lappend table d1 [expr {0.9 + 0.5 * cos($angle)}]
        dict lappend table g1 [expr {0.7 + 0.3 * cos($angle + $pi / 2)}]
        dict lappend table d2 [expr {1.8 + 1.2 * cos($angle)}]
        dict lappend table g2 [expr {1.5 + 0.6 * cos($angle)}]
    }
    return $table
}

test fundamentals-1 {Vds and Vgs of stacked devices with a ground node} -body {
    set found [measure::fundamentals [stacked] {m1 {d1 g1 0 0} m2 {d2 g2 d1 d1}} 2.44e9 20]
    lassign [dict get $found m1] vds1 phase1 vgs1
    lassign [dict get $found m2] vds2 phase2 vgs2
    list [near $vds1 0.5 0.005] [near $phase1 0 1] [near $vgs1 0.3 0.005] \
        [near $vds2 0.7 0.005] [near $vgs2 0.1 0.005]
} -result {1 1 1 1 1}

test fundamentals-2 {a missing node fails} -body {
    measure::fundamentals [stacked] {m1 {d1 g1 0 0} m2 {d3 g2 d1 d1}} 2.44e9 20
} -returnCodes error -match glob -result {*no column d3*}

test phase-spread-1 {phases across the +-180 degree seam} -body {
    format %.1f [measure::phase_spread {-175 158 162 174}]
} -result 27.0

test phase-spread-2 {the same phases in another order and turn} -body {
    format %.1f [measure::phase_spread {534 185 -202 162}]
} -result 27.0

test phase-spread-3 {a single phase fails} -body {
    measure::phase_spread {10}
} -returnCodes error -match glob -result {*two or more*}

test phase-spread-4 {a garbled phase fails} -body {
    measure::phase_spread {10 abc}
} -returnCodes error -match glob -result {*not a finite number*}

# ----------------------------------------------------------------------------
# Bias still to settle
# ----------------------------------------------------------------------------

# A gate that relaxes toward 1 V as the sum of exponentials in modes, a list
# of {offset tau}, with a carrier on it, sampled every 5 ps for span seconds
proc relaxing {modes span} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index * 5e-12 <= $span + 5e-12} {incr index} {
        set time [expr {$index * 5e-12}]
        set value [expr {1.0 + 0.3 * sin(2 * $pi * 2.44e9 * $time)}]
        foreach mode $modes {
            lassign $mode offset tau
            set value [expr {$value + $offset * exp(-$time / $tau)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# What the modes still leave after the last window's mean
proc remainder {modes stop window} {
    set left 0.0
    foreach mode $modes {
        lassign $mode offset tau
        set left [expr {$left + $offset * exp(-$stop / $tau) * $tau / $window * (exp($window / $tau) - 1.0)}]
    }
    return [expr {abs($left)}]
}

set window [expr {20 / 2.44e9}]

test residual-1 {an exponential at the given time constant reads exactly} -body {
    lassign [relaxing {{0.14 40e-9}} 100e-9] times values
    set found [measure::residual $times $values 100e-9 $window 40e-9 40e-9]
    set known [remainder {{0.14 40e-9}} 100e-9 $window]
    list [near $found $known 0.002] [expr {$known > 0.01}]
} -result {1 1}

test residual-2 {a falling offset reads as large as a rising one} -body {
    lassign [relaxing {{-0.14 40e-9}} 100e-9] times values
    near [measure::residual $times $values 100e-9 $window 40e-9 40e-9] [remainder {{0.14 40e-9}} 100e-9 $window] 0.002
} -result 1

test residual-3 {a faster tail reads high, never low} -body {
    lassign [relaxing {{0.14 25e-9}} 130e-9] times values
    set found [measure::residual $times $values 130e-9 $window 40e-9 60e-9]
    expr {$found > [remainder {{0.14 25e-9}} 130e-9 $window]}
} -result 1

test residual-4 {a slow mode under a large fast one is not read low, in either order} -body {
    set found {}
    foreach modes {{{-0.06 20e-9} {-0.01 280e-9}} {{-0.01 280e-9} {-0.06 20e-9}}} {
        lassign [relaxing $modes 190e-9] times values
        lappend found [expr {[measure::residual $times $values 190e-9 $window 60e-9 400e-9] >= [remainder $modes 190e-9 $window]}]
    }
    set found
} -result {1 1}

test residual-5 {two cascaded poles past their turn, the slower first or second, are not read low} -body {
    set found {}
    foreach {first second} {280e-9 40e-9 40e-9 280e-9} {
        # a step through two poles leaves (t1 e^-t/t1 - t2 e^-t/t2) / (t1 - t2)
        set scale [expr {0.01 / ($first - $second)}]
        set modes [list [list [expr {$scale * $first}] $first] [list [expr {-$scale * $second}] $second]]
        lassign [relaxing $modes 190e-9] times values
        lappend found [expr {[measure::residual $times $values 190e-9 $window 60e-9 400e-9] >= [remainder $modes 190e-9 $window]}]
    }
    set found
} -result {1 1}

test residual-6 {two cascaded poles near their turn are not read low} -body {
    set modes [list [list [expr {0.01 * 280 / 160.0}] 280e-9] [list [expr {-0.01 * 120 / 160.0}] 120e-9]]
    lassign [relaxing $modes 190e-9] times values
    expr {[measure::residual $times $values 190e-9 $window 60e-9 400e-9] >= [remainder $modes 190e-9 $window]}
} -result 1

test residual-12 {a tail that turns between the windows is scaled from its larger step} -body {
    set modes {{0.02 30e-9} {-0.008 150e-9}}
    lassign [relaxing $modes 190e-9] times values
    foreach end {70e-9 130e-9 190e-9} {
        lappend means [measure::mean $times $values [expr {$end - $window}] $end]
    }
    set step [expr {max(abs([lindex $means 1] - [lindex $means 0]), abs([lindex $means 2] - [lindex $means 1]))}]
    near [measure::residual $times $values 190e-9 $window 60e-9 150e-9] [expr {$step / (exp(60.0 / 150) - 1.0)}] 1e-9
} -result 1

test residual-7 {a settled record reads the scatter floor of 1 mV} -body {
    lassign [relaxing {{1e-6 40e-9}} 190e-9] times values
    format %.4f [measure::residual $times $values 190e-9 $window 60e-9 400e-9]
} -result 0.0010

test residual-8 {a slow drift is not taken for settled} -body {
    lassign [relaxing {{0.14 6e-6}} 190e-9] times values
    expr {[measure::residual $times $values 190e-9 $window 60e-9 400e-9] > 0.005}
} -result 1

test worst-residual-1 {the larger residual wins in either order} -body {
    lassign [relaxing {{0.14 40e-9}} 130e-9] times slow
    lassign [relaxing {{0.02 40e-9}} 130e-9] times fast
    set table [dict create time $times a $fast b $slow]
    set first [lindex [measure::worst_residual $table {a 40e-9 b 40e-9} 130e-9 $window 40e-9] 1]
    set table [dict create time $times a $slow b $fast]
    set second [lindex [measure::worst_residual $table {a 40e-9 b 40e-9} 130e-9 $window 40e-9] 1]
    list $first $second
} -result {b a}

test worst-residual-2 {no column fails} -body {
    lassign [relaxing {{0.14 40e-9}} 130e-9] times values
    measure::worst_residual [dict create time $times a $values] {} 130e-9 8e-9 40e-9
} -returnCodes error -match glob -result {*one column or more*}

test residual-9 {a record too short for three windows fails} -body {
    lassign [relaxing {{0.14 40e-9}} 50e-9] times values
    measure::residual $times $values 50e-9 $window 40e-9 40e-9
} -returnCodes error -match glob -result {*does not cover*}

test residual-10 {a garbled value fails} -body {
    lassign [relaxing {{0.14 40e-9}} 130e-9] times values
    lset values 100 nan
    measure::residual $times $values 130e-9 $window 40e-9 40e-9
} -returnCodes error -match glob -result {*finite*}

test residual-11 {a missing or zero time constant fails} -body {
    lassign [relaxing {{0.14 40e-9}} 130e-9] times values
    list [catch {measure::residual $times $values 130e-9 $window 40e-9 0} message] $message \
        [catch {measure::residual $times $values 130e-9 $window 40e-9 x}]
} -result {1 {a residual needs a window, a spacing and a time constant above 0} 1}

# ----------------------------------------------------------------------------
# Compression, PAE and worst values
# ----------------------------------------------------------------------------

# Output follows a known 1 dB per dB of gain fall past 0 dBm drive
proc compressing {levels} {
    set outputs {}
    foreach level $levels {
        lappend outputs [expr {$level > 0 ? 20 + $level - 0.5 * $level : 20 + $level}]
    }
    return $outputs
}

test compression-1 {3 dB point of a known curve} -body {
    set levels {-10 -6 -2 0 2 4 6 8}
    set found [measure::compression $levels [compressing $levels] 3]
    list [near [dict get $found level] 6.0 1e-9] [near [dict get $found output] 23.0 1e-9]
} -result {1 1}

test compression-2 {interpolation between levels} -body {
    set found [measure::compression {0 1 2 3} {10 11 10 9} 3]
    list [dict get $found below] [near [dict get $found level] 2.5 1e-9] [near [dict get $found fraction] 0.5 1e-9]
} -result {2 1 1}

test compression-3 {a curve that never compresses fails} -body {
    measure::compression {-10 -5 0} {10 15 20} 3
} -returnCodes error -match glob -result {*never falls*}

test compression-4 {falling drive levels fail} -body {
    measure::compression {0 -5 -10} {10 5 0} 3
} -returnCodes error -match glob -result {*must rise*}

test compression-5 {a garbled output fails} -body {
    measure::compression {0 1 2} {10 x 10} 3
} -returnCodes error -match glob -result {*not a finite number*}

test between-1 {value between two levels} -body {
    measure::between {10 20 40} 1 0.25
} -result 25.0

test pae-1 {PAE of known powers} -body {
    near [measure::pae 0.012 0.001 0.040] 27.5 1e-9
} -result 1

test pae-2 {PAE with no DC power fails} -body {
    measure::pae 0.012 0.001 0
} -returnCodes error -match glob -result {*DC power*}

test dbm-1 {10 mW is 10 dBm and back} -body {
    list [near [measure::dbm 0.01] 10.0 1e-9] [near [measure::watts 10] 0.01 1e-12]
} -result {1 1}

test source-1 {0 dBm from 50 ohm is 0.632 V open-circuit peak} -body {
    near [measure::source_peak 0 50] 0.6325 1e-4
} -result 1

test worst-1 {largest of unequal values, in one order} -body {
    measure::worst {m1_ds 1.2 m2_dg 1.9 m3_gs 1.4}
} -result {m2_dg 1.9}

test worst-2 {largest of unequal values, in the other order} -body {
    measure::worst {m3_gs 1.4 m2_dg 1.9 m1_ds 1.2}
} -result {m2_dg 1.9}

test worst-3 {no values fail} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

test spread-1 {spread of four swings} -body {
    near [measure::spread {1.0 1.1 0.9 1.0}] 20.0 1e-9
} -result 1

# ----------------------------------------------------------------------------
# Stability factor
# ----------------------------------------------------------------------------

test rollett-1 {K of a matched attenuator of 6 dB} -body {
    near [measure::rollett {0 0} {0.5 0} {0.5 0} {0 0}] [expr {(1.0 + 0.0625) / 0.5}] 1e-9
} -result 1

test rollett-2 {K below 1 for a reflective two-port with gain} -body {
    expr {[measure::rollett {0.9 0} {0.1 0} {3 0} {0.9 0}] < 1}
} -result 1

test rollett-3 {S12 of 0 fails} -body {
    measure::rollett {0 0} {0 0} {1 0} {0 0}
} -returnCodes error -match glob -result {*unbounded*}

test least-k-1 {least K over a table, unequal values in both orders} -body {
    set path [makeFile {} least_k.txt]
    write_file $path "frequency s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im\n1e9 0 0 0.5 0 0.5 0 0 0\n2e9 0.5 0 0.5 0 0.5 0 0.5 0\n3e9 0.2 0 0.5 0 0.5 0 0.2 0\n"
    set forward [measure::least_k [measure::read_table $path]]
    write_file $path "frequency s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im\n3e9 0.2 0 0.5 0 0.5 0 0.2 0\n2e9 0.5 0 0.5 0 0.5 0 0.5 0\n1e9 0 0 0.5 0 0.5 0 0 0\n"
    set backward [measure::least_k [measure::read_table $path]]
    list [lindex $forward 1] [lindex $backward 1]
} -result {2e9 2e9}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

test table-1 {a wrdata table reads by column name} -body {
    set path [makeFile {} table.txt]
    write_file $path " time v(out) i(vbat)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n 2e-9 0.3 -3e-3\n"
    measure::column [measure::read_table $path] V(OUT)
} -result {0.1 0.2 0.3}

test table-2 {a missing table fails} -body {
    measure::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result {no table*}

test table-3 {a truncated row fails} -body {
    set path [makeFile {} table.txt]
    write_file $path "time v(out)\n0 0.1\n1e-9\n2e-9 0.3\n"
    measure::read_table $path
} -returnCodes error -match glob -result {*row 2 has 1 values*}

test table-4 {a garbled number fails} -body {
    set path [makeFile {} table.txt]
    write_file $path "time v(out)\n0 0.1\n1e-9 nan\n2e-9 0.3\n"
    measure::read_table $path
} -returnCodes error -match glob -result {*not a finite number*}

test table-5 {a table without a header fails} -body {
    set path [makeFile {} table.txt]
    write_file $path "0 0.1\n1e-9 0.2\n2e-9 0.3\n"
    measure::read_table $path
} -returnCodes error -match glob -result {*no header*}

test table-6 {a window keeps the rows from its start to its end and reads no further} -body {
    set path [makeFile {} table.txt]
    write_file $path "time v(out)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n3e-9 0.4\n4e-9 garbled\n"
    set table [measure::read_table $path 1e-9 3e-9]
    list [measure::column $table time] [measure::column $table v(out)]
} -result {{1e-9 2e-9 3e-9} {0.2 0.3 0.4}}

test table-7 {a window that holds fewer than two rows fails} -body {
    set path [makeFile {} table.txt]
    write_file $path "time v(out)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n"
    measure::read_table $path 1.5e-9 1.8e-9
} -returnCodes error -match glob -result {*fewer than two rows*}

# ----------------------------------------------------------------------------
# Terminal pairs
# ----------------------------------------------------------------------------

test terminal-1 {six pairs of one device, gate-drain the worst} -body {
    set path [makeFile {} pairs.txt]
    write_file $path "time v(d) v(g) v(s)\n0 1.0 0.5 0.2\n1e-9 2.5 0.3 0.4\n2e-9 1.5 0.9 0.3\n"
    set peaks [measure::terminal_peaks [measure::read_table $path] {m4 {v(d) v(g) v(s) v(s)}} 0 2e-9]
    list [dict get $peaks m4_dg] [dict get $peaks m4_sb] [measure::worst $peaks]
} -result {2.2 0.0 {m4_dg 2.2}}

test terminal-2 {a device short of a terminal fails} -body {
    set path [makeFile {} pairs.txt]
    write_file $path "time v(d) v(g)\n0 1.0 0.5\n1e-9 2.5 0.3\n"
    measure::terminal_peaks [measure::read_table $path] {m4 {v(d) v(g) v(s)}} 0 1e-9
} -returnCodes error -match glob -result {*drain, gate, source and body*}

cleanupTests
