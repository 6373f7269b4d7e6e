# ----------------------------------------------------------------------------
# envelope.tcl  modulated envelope records and their measurements
# ----------------------------------------------------------------------------
# A record is a list of complex samples {i q} on a uniform grid. Every
# procedure raises an error with the code ENVELOPE on input it can't judge.

package require Tcl 8.6
package provide kelstack::envelope 1.0

namespace eval envelope {
    variable pi [expr {acos(-1.0)}]
}

proc envelope::fail {message} {
    return -code error -errorcode {ENVELOPE} $message
}

proc envelope::check {record what} {
    if {[llength $record] < 2} {
        fail "$what needs two or more samples"
    }
    foreach sample $record {
        if {[llength $sample] != 2} {
            fail "$what: '$sample' is not a complex sample {i q}"
        }
        foreach part $sample {
            if {![string is double -strict $part] || [string match -nocase *nan* $part] || [string match -nocase *inf* $part]} {
                fail "$what: '$part' is not a finite number"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Seeded numbers
# ----------------------------------------------------------------------------
# A 31-bit linear congruential generator of its own, so a record depends on
# its seed alone and never on the state of rand().

proc envelope::bits {count seed} {
    set state [expr {$seed & 0x7fffffff}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set state [expr {(1103515245 * $state + 12345) & 0x7fffffff}]
        lappend result [expr {($state >> 16) & 1}]
    }
    return $result
}

# Error function, Abramowitz and Stegun 7.1.26 (error under 1.5e-7)
proc envelope::erf {x} {
    set t [expr {1.0 / (1.0 + 0.3275911 * abs($x))}]
    set y [expr {1.0 - (((((1.061405429 * $t - 1.453152027) * $t) + 1.421413741) * $t - 0.284496736) * $t + 0.254829592) * $t * exp(-$x * $x)}]
    return [expr {$x < 0 ? -$y : $y}]
}

# ----------------------------------------------------------------------------
# FFT
# ----------------------------------------------------------------------------

# Radix-2 FFT of a list of complex samples; sign -1 forward, +1 inverse
# (unscaled)
proc envelope::fft {record {sign -1}} {
    variable pi
    set size [llength $record]
    if {$size < 2 || ($size & ($size - 1)) != 0} {
        fail "an FFT needs a power of two samples, not $size"
    }
    set bits 0
    while {(1 << $bits) < $size} {
        incr bits
    }
    set re [lrepeat $size 0.0]
    set im [lrepeat $size 0.0]
    for {set index 0} {$index < $size} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lassign [lindex $record $index] a b
        lset re $reversed [expr {double($a)}]
        lset im $reversed [expr {double($b)}]
    }
    for {set span 2} {$span <= $size} {set span [expr {$span * 2}]} {
        set half [expr {$span / 2}]
        set step [expr {$sign * 2.0 * $pi / $span}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $size} {incr start $span} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    return [lmap a $re b $im {list $a $b}]
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# GFSK of unit amplitude: count symbols, oversample samples per symbol,
# Gaussian filter of bandwidth-time bt, modulation index h. Returns
# {record phases} with the phase of every sample in radians.
proc envelope::gfsk {count oversample bt h seed} {
    variable pi
    if {$count < 1 || $oversample < 2 || $bt <= 0 || $h <= 0} {
        fail "GFSK needs symbols, two or more samples a symbol, and bt and h above 0"
    }
    set symbols [lmap bit [bits $count $seed] {expr {2 * $bit - 1}}]

    # frequency pulse of one symbol, three symbols long, area one symbol
    set c [expr {$pi * $bt * sqrt(2.0 / log(2.0))}]
    set pulse {}
    set area 0.0
    for {set index [expr {-3 * $oversample / 2}]} {$index < 3 * $oversample / 2} {incr index} {
        set t [expr {($index + 0.5) / double($oversample)}]
        set value [expr {0.5 * ([erf [expr {$c * ($t + 0.5)}]] - [erf [expr {$c * ($t - 0.5)}]])}]
        lappend pulse $value
        set area [expr {$area + $value}]
    }
    set pulse [lmap value $pulse {expr {$value * $oversample / $area}}]
    set reach [expr {3 * $oversample / 2}]

    set total [expr {$count * $oversample}]
    set frequency [lrepeat $total 0.0]
    set index 0
    foreach symbol $symbols {
        set centre [expr {$index * $oversample + $oversample / 2}]
        set offset 0
        foreach value $pulse {
            set at [expr {$centre - $reach + $offset}]
            if {$at >= 0 && $at < $total} {
                lset frequency $at [expr {[lindex $frequency $at] + $symbol * $value}]
            }
            incr offset
        }
        incr index
    }

    set phase 0.0
    set record {}
    set phases {}
    foreach value $frequency {
        set phase [expr {$phase + $pi * $h * $value / $oversample}]
        lappend phases $phase
        lappend record [list [expr {cos($phase)}] [expr {sin($phase)}]]
    }
    return [list $record $phases]
}

# OFDM of QPSK on subcarriers -carriers/2 to carriers/2 with DC left out,
# size points per symbol and prefix points of cyclic prefix, scaled to an rms
# of one. Each symbol is tapered over taper points at both ends and overlaps
# the next one's prefix, so the record's own sidelobes stay below the
# regrowth that it is meant to show. Returns {record symbols bins}.
proc envelope::ofdm {count carriers size prefix taper seed} {
    variable pi
    if {$carriers % 2 || $carriers + 1 > $size || $prefix < 0 || $prefix >= $size || $count < 1} {
        fail "OFDM needs an even number of subcarriers below the FFT size and a prefix shorter than a symbol"
    }
    if {$taper < 0 || $taper >= $prefix} {
        fail "the taper must be shorter than the prefix"
    }
    set ramp {}
    for {set index 0} {$index < $taper} {incr index} {
        lappend ramp [expr {0.5 - 0.5 * cos($pi * ($index + 0.5) / $taper)}]
    }
    set bins {}
    for {set k [expr {-$carriers / 2}]} {$k <= $carriers / 2} {incr k} {
        if {$k != 0} {
            lappend bins [expr {($k + $size) % $size}]
        }
    }
    set values [bits [expr {2 * $count * $carriers}] $seed]
    set scale [expr {sqrt(0.5)}]
    set record {}
    set sent {}
    set tail {}
    set index 0
    for {set symbol 0} {$symbol < $count} {incr symbol} {
        set spectrum [lrepeat $size {0.0 0.0}]
        set constellation {}
        foreach bin $bins {
            set point [list [expr {$scale * (2 * [lindex $values $index] - 1)}] \
                [expr {$scale * (2 * [lindex $values [expr {$index + 1}]] - 1)}]]
            incr index 2
            lset spectrum $bin $point
            lappend constellation $point
        }
        lappend sent $constellation
        set time [fft $spectrum 1]
        set extended [concat [lrange $time end-[expr {$prefix - 1}] end] $time [lrange $time 0 [expr {$taper - 1}]]]
        for {set point 0} {$point < $taper} {incr point} {
            set up [lindex $ramp $point]
            lassign [lindex $extended $point] a b
            lset extended $point [list [expr {$a * $up}] [expr {$b * $up}]]
            lassign [lindex $extended end-$point] a b
            lset extended end-$point [list [expr {$a * $up}] [expr {$b * $up}]]
        }

        # the previous symbol's tail overlaps this one's first points
        for {set point 0} {$point < [llength $tail]} {incr point} {
            lassign [lindex $extended $point] a b
            lassign [lindex $tail $point] c d
            lset extended $point [list [expr {$a + $c}] [expr {$b + $d}]]
        }
        set tail [expr {$taper ? [lrange $extended end-[expr {$taper - 1}] end] : {}}]
        set record [concat $record [lrange $extended 0 end-$taper]]
    }
    set power 0.0
    foreach sample $record {
        lassign $sample a b
        set power [expr {$power + $a * $a + $b * $b}]
    }
    set gain [expr {1.0 / sqrt($power / [llength $record])}]
    set record [lmap sample $record {lassign $sample a b; list [expr {$a * $gain}] [expr {$b * $gain}]}]
    return [list $record $sent $bins]
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

proc envelope::power {record} {
    check $record "a power"
    set sum 0.0
    foreach sample $record {
        lassign $sample a b
        set sum [expr {$sum + $a * $a + $b * $b}]
    }
    return [expr {$sum / [llength $record]}]
}

# Peak-to-average power ratio in dB
proc envelope::papr {record} {
    set mean [power $record]
    if {$mean <= 0} {
        fail "a record of no power has no PAPR"
    }
    set peak 0.0
    foreach sample $record {
        lassign $sample a b
        set peak [expr {max($peak, $a * $a + $b * $b)}]
    }
    return [expr {10.0 * log10($peak / $mean)}]
}

# Power spectrum by Welch's method: Hann windows of size points, half
# overlapped. Returns {frequency power} pairs from -rate/2 upward, summing to
# the record's power.
proc envelope::spectrum {record rate size} {
    variable pi
    check $record "a spectrum"
    if {[llength $record] < $size} {
        fail "a spectrum of $size points needs as many samples, not [llength $record]"
    }
    set window {}
    set energy 0.0
    for {set index 0} {$index < $size} {incr index} {
        set value [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $size)}]
        lappend window $value
        set energy [expr {$energy + $value * $value}]
    }
    set sum [lrepeat $size 0.0]
    set segments 0
    for {set start 0} {$start + $size <= [llength $record]} {incr start [expr {$size / 2}]} {
        set piece [lmap sample [lrange $record $start [expr {$start + $size - 1}]] value $window {
            lassign $sample a b
            list [expr {$a * $value}] [expr {$b * $value}]
        }]
        set bin 0
        foreach term [fft $piece] {
            lassign $term a b
            lset sum $bin [expr {[lindex $sum $bin] + $a * $a + $b * $b}]
            incr bin
        }
        incr segments
    }
    set result {}
    for {set index 0} {$index < $size} {incr index} {
        set bin [expr {($index + $size / 2) % $size}]
        lappend result [list [expr {($index - $size / 2) * $rate / double($size)}] \
            [expr {[lindex $sum $bin] / ($segments * $size * $energy)}]]
    }
    return $result
}

proc envelope::band {spectrum low high} {
    set sum 0.0
    set found 0
    foreach pair $spectrum {
        lassign $pair frequency value
        if {$frequency >= $low && $frequency < $high} {
            set sum [expr {$sum + $value}]
            incr found
        }
    }
    if {!$found} {
        fail "no bin of the spectrum lies from $low to $high Hz"
    }
    return $sum
}

# Power of the channels width wide at -offset and +offset against the main
# channel, in dB, as {lower upper}
proc envelope::acpr {spectrum width offset} {
    set main [band $spectrum [expr {-$width / 2.0}] [expr {$width / 2.0}]]
    if {$main <= 0} {
        fail "the main channel holds no power"
    }
    set result {}
    foreach side {-1 1} {
        set centre [expr {$side * $offset}]
        set adjacent [band $spectrum [expr {$centre - $width / 2.0}] [expr {$centre + $width / 2.0}]]
        lappend result [expr {10.0 * log10(max($adjacent, 1e-300) / $main)}]
    }
    return $result
}

# Least-squares complex gain g of reference onto received, as {re im}
proc envelope::gain {received reference} {
    set nr 0.0
    set ni 0.0
    set d 0.0
    foreach r $received s $reference {
        lassign $r rr ri
        lassign $s sr si
        set nr [expr {$nr + $rr * $sr + $ri * $si}]
        set ni [expr {$ni + $ri * $sr - $rr * $si}]
        set d [expr {$d + $sr * $sr + $si * $si}]
    }
    if {$d <= 0} {
        fail "a reference of no power"
    }
    return [list [expr {$nr / $d}] [expr {$ni / $d}]]
}

# EVM in percent of received against reference symbols, after one complex
# gain for the whole record
proc envelope::evm {received reference} {
    check $received "an EVM"
    check $reference "an EVM"
    if {[llength $received] != [llength $reference]} {
        fail "an EVM needs as many received symbols ([llength $received]) as reference ones ([llength $reference])"
    }
    lassign [gain $received $reference] gr gi
    set error 0.0
    set total 0.0
    foreach r $received s $reference {
        lassign $r rr ri
        lassign $s sr si
        set er [expr {$gr * $sr - $gi * $si}]
        set ei [expr {$gr * $si + $gi * $sr}]
        set error [expr {$error + pow($rr - $er, 2) + pow($ri - $ei, 2)}]
        set total [expr {$total + $er * $er + $ei * $ei}]
    }
    return [expr {100.0 * sqrt($error / $total)}]
}

# Symbols of an OFDM record: prefix dropped, FFT, the given bins
proc envelope::demodulate {record size prefix bins} {
    check $record "a demodulation"
    set length [expr {$size + $prefix}]
    if {[llength $record] % $length} {
        fail "the record of [llength $record] samples is not whole symbols of $length"
    }
    set symbols {}
    for {set start 0} {$start < [llength $record]} {incr start $length} {
        set spectrum [fft [lrange $record [expr {$start + $prefix}] [expr {$start + $length - 1}]]]
        foreach bin $bins {
            lappend symbols [lindex $spectrum $bin]
        }
    }
    return $symbols
}

# RMS phase error in degrees of a record against reference phases
# (radians), the mean offset removed
proc envelope::phase_error {record phases} {
    variable pi
    check $record "a phase error"
    if {[llength $record] != [llength $phases]} {
        fail "a phase error needs a reference phase for every sample"
    }
    set errors {}
    foreach sample $record phase $phases {
        lassign $sample a b
        if {$a == 0 && $b == 0} {
            fail "a sample of zero amplitude has no phase"
        }
        set difference [expr {atan2($b, $a) - $phase}]
        lappend errors [expr {atan2(sin($difference), cos($difference))}]
    }
    set sine 0.0
    set cosine 0.0
    foreach error $errors {
        set sine [expr {$sine + sin($error)}]
        set cosine [expr {$cosine + cos($error)}]
    }
    set mean [expr {atan2($sine, $cosine)}]
    set sum 0.0
    foreach error $errors {
        set difference [expr {$error - $mean}]
        set difference [expr {atan2(sin($difference), cos($difference))}]
        set sum [expr {$sum + $difference * $difference}]
    }
    return [expr {sqrt($sum / [llength $errors]) * 180.0 / $pi}]
}
