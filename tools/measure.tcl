# ----------------------------------------------------------------------------
# measure.tcl  waveform and RF figures for the kelstack benches
# ----------------------------------------------------------------------------
# Every procedure raises an error with the code MEASURE on input it can't
# judge, so a bench fails instead of printing a number it did not measure.

package require Tcl 8.6
package provide kelstack::measure 1.0

namespace eval measure {
    namespace export *
}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} $message
}

proc measure::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$what: '$value' is not a finite number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Tables written by ngspice wrdata
# ----------------------------------------------------------------------------
# Written with wr_singlescale and wr_vecnames set: one header line of vector
# names, then one row of numbers per time point.

# Rows before the time from are dropped as they are read, and reading stops
# at the first row after until, so a long record costs only the memory of
# the part that is kept.
proc measure::read_table {path {from ""} {until ""}} {
    if {![file readable $path]} {
        fail "no table $path"
    }
    if {$from ne ""} {
        number $from "the start of the table"
    }
    if {$until ne ""} {
        number $until "the end of the table"
    }
    set stream [open $path r]
    set line ""
    while {[string trim $line] eq "" && [gets $stream line] >= 0} {}
    set names [regexp -all -inline {\S+} $line]
    if {![llength $names]} {
        close $stream
        fail "$path is empty"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            close $stream
            fail "$path has no header of vector names"
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 0
    set kept 0
    while {[gets $stream line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            close $stream
            fail "$path: row $row has [llength $words] values for [llength $names] columns"
        }
        set time [number [lindex $words 0] "$path row $row, [lindex $names 0]"]
        if {$until ne "" && $time > $until} {
            break
        }
        if {$from ne "" && $time < $from} {
            continue
        }
        foreach name $names word $words {
            dict lappend columns $name [number $word "$path row $row, $name"]
        }
        incr kept
    }
    close $stream
    if {$kept < 2} {
        fail "$path holds fewer than two rows of data"
    }
    return $columns
}

proc measure::column {table name} {
    foreach key [dict keys $table] {
        if {[string equal -nocase $key $name]} {
            return [dict get $table $key]
        }
    }
    fail "the table has no column $name (it has [join [dict keys $table] {, }])"
}

# ----------------------------------------------------------------------------
# Time-domain procedures
# ----------------------------------------------------------------------------

proc measure::check_record {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        fail "a record needs two or more points and as many values as times"
    }
    set last -Inf
    foreach time $times {
        number $time "time"
        if {$time < $last} {
            fail "the times of a record must not fall ($time after $last)"
        }
        set last $time
    }
}

# Linear interpolation of a record at one time
proc measure::at {times values when} {
    set count [llength $times]
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        fail "time $when is outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

# Values on a uniform grid of count points over [start, stop)
proc measure::resample {times values start stop count} {
    check_record $times $values
    set grid {}
    set step [expr {($stop - $start) / double($count)}]
    for {set index 0} {$index < $count} {incr index} {
        lappend grid [at $times $values [expr {$start + $index * $step}]]
    }
    return $grid
}

# Time average between start and stop, by the trapezoid rule
proc measure::mean {times values start stop} {
    check_record $times $values
    if {$stop <= $start} {
        fail "an average needs stop after start"
    }
    set grid [resample $times $values $start $stop 2000]
    lappend grid [at $times $values $stop]
    set sum 0.0
    foreach left [lrange $grid 0 end-1] right [lrange $grid 1 end] {
        set sum [expr {$sum + 0.5 * ($left + $right)}]
    }
    return [expr {$sum / 2000.0}]
}

# Offset still to settle at stop, from the means of three windows of the
# given length whose ends lie spacing apart. The tail is taken as one
# exponential with tau, the slowest time constant that the circuit sets on
# the node, so a step d between the last two means leaves
# d / (exp(spacing / tau) - 1); a faster tail reads high, never low. Steps of
# opposite sign mean a turning tail, and the larger step is taken. The
# 20-cycle means of a settled gate scatter by up to 1 mV over 2 us, so no
# less than that is returned.
proc measure::residual {times values stop window spacing tau} {
    check_record $times $values
    foreach value $values {
        number $value "a value of the record"
    }
    number $tau "a tail's time constant"
    if {$window <= 0 || $spacing <= 0 || $tau <= 0} {
        fail "a residual needs a window, a spacing and a time constant above 0"
    }
    set first [expr {$stop - 2.0 * $spacing - $window}]
    if {$first < [lindex $times 0] - 1e-18 || $stop > [lindex $times end] + 1e-18} {
        fail "the record does not cover three windows ending at $stop"
    }
    set means {}
    foreach back {2 1 0} {
        set end [expr {$stop - $back * $spacing}]
        lappend means [mean $times $values [expr {$end - $window}] $end]
    }
    lassign $means early middle late
    set step1 [expr {$middle - $early}]
    set step2 [expr {$late - $middle}]
    if {$step1 * $step2 > 0.0} {
        set step [expr {abs($step2)}]
    } else {
        set step [expr {max(abs($step1), abs($step2))}]
    }
    set left [expr {$step / (exp($spacing / $tau) - 1.0)}]
    return [expr {max($left, 1e-3)}]
}

# Fundamental of each stacked device's Vds and Vgs over the last cycles, as a
# dict of device to {Vds amplitude, Vds phase, Vgs amplitude}; a node named 0
# is ground
proc measure::fundamentals {table devices f0 cycles} {
    set times [column $table time]
    set zero [lmap time $times {expr {0.0}}]
    set result [dict create]
    dict for {device nodes} $devices {
        lassign $nodes drain gate source
        foreach terminal {drain gate source} node [list $drain $gate $source] {
            set wave($terminal) [expr {$node eq "0" ? $zero : [column $table $node]}]
        }
        set vds [lmap high $wave(drain) low $wave(source) {expr {$high - $low}}]
        set vgs [lmap high $wave(gate) low $wave(source) {expr {$high - $low}}]
        lassign [harmonic $times $vds $f0 1 $cycles] vds_amplitude vds_phase
        lassign [harmonic $times $vgs $f0 1 $cycles] vgs_amplitude
        dict set result $device [list $vds_amplitude $vds_phase $vgs_amplitude]
    }
    return $result
}

# The largest residual over several columns of a table, as {volts column};
# tails is a dict of column name to the slowest time constant on that node
proc measure::worst_residual {table tails stop window spacing} {
    set times [column $table time]
    set offset 0.0
    set worst ""
    dict for {name tau} $tails {
        set remainder [residual $times [column $table $name] $stop $window $spacing $tau]
        if {$worst eq "" || $remainder > $offset} {
            set offset $remainder
            set worst $name
        }
    }
    if {$worst eq ""} {
        fail "a worst residual needs one column or more"
    }
    return [list $offset $worst]
}

# Spread of a set of phases in degrees: the smallest arc that holds them all
proc measure::phase_spread {phases} {
    if {[llength $phases] < 2} {
        fail "a phase spread needs two or more phases"
    }
    set wrapped {}
    foreach phase $phases {
        number $phase "a phase"
        lappend wrapped [expr {fmod(fmod($phase, 360.0) + 360.0, 360.0)}]
    }
    set wrapped [lsort -real $wrapped]
    set gap [expr {[lindex $wrapped 0] + 360.0 - [lindex $wrapped end]}]
    foreach low [lrange $wrapped 0 end-1] high [lrange $wrapped 1 end] {
        set gap [expr {max($gap, $high - $low)}]
    }
    return [expr {360.0 - $gap}]
}

# Largest magnitude between start and stop, on the simulator's own points
proc measure::peak {times values start stop} {
    check_record $times $values
    set found {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set magnitude [expr {abs($value)}]
            if {$found eq "" || $magnitude > $found} {
                set found $magnitude
            }
        }
    }
    if {$found eq ""} {
        fail "no point of the record lies between $start and $stop"
    }
    return $found
}

# Peak amplitude and phase (degrees, cosine at time 0) of harmonic number
# order of f0, over the last cycles periods of the record
proc measure::harmonic {times values f0 order cycles} {
    check_record $times $values
    if {$f0 <= 0 || $order < 1 || $cycles < 1} {
        fail "a harmonic needs f0 above 0, an order and a cycle count of 1 or more"
    }
    set stop [lindex $times end]
    set start [expr {$stop - $cycles / double($f0)}]
    if {$start < [lindex $times 0] - 1e-18} {
        fail "the record is shorter than $cycles periods of $f0 Hz"
    }
    set count [expr {int(64 * $cycles * $order)}]
    set grid [resample $times $values $start $stop $count]
    set pi [expr {acos(-1.0)}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $grid {
        set time [expr {$start + $index * ($stop - $start) / double($count)}]
        set angle [expr {2.0 * $pi * $order * $f0 * $time}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    set real [expr {2.0 * $real / $count}]
    set imaginary [expr {2.0 * $imaginary / $count}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180.0 / $pi}]]
}

# Time from event until the record stays within tolerance (a fraction) of
# its last value
proc measure::settle {times values event tolerance} {
    check_record $times $values
    if {$event < [lindex $times 0] || $event >= [lindex $times end]} {
        fail "the event at $event is outside the record"
    }
    set final [lindex $values end]
    set band [expr {abs($final) * $tolerance}]
    if {$band <= 0} {
        fail "a settling band needs a final value other than 0"
    }
    set entered $event
    set outside 0
    foreach time $times value $values {
        if {$time < $event} {
            continue
        }
        if {abs($value - $final) > $band} {
            set outside 1
        } elseif {$outside} {
            set entered $time
            set outside 0
        }
    }
    if {$entered >= [lindex $times end]} {
        fail "the record never settles within [expr {$tolerance * 100}] % before its end"
    }
    return [expr {$entered - $event}]
}

# First time that a record crosses level, rising (direction 1) or falling
# (direction -1), interpolated; empty when it never does
proc measure::crossing {times values level direction} {
    check_record $times $values
    number $level "a crossing level"
    if {$direction ni {1 -1}} {
        fail "a crossing direction is 1 or -1, not '$direction'"
    }
    set last_time  [lindex $times 0]
    set last_value [number [lindex $values 0] "a value of the record"]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        number $value "a value of the record"
        if {($last_value - $level) * $direction < 0 && ($value - $level) * $direction >= 0} {
            return [expr {$last_time + ($time - $last_time) * ($level - $last_value) / ($value - $last_value)}]
        }
        set last_time  $time
        set last_value $value
    }
    return {}
}

# Least and largest value of a record from start to its end
proc measure::range_from {times values start} {
    check_record $times $values
    if {$start > [lindex $times end]} {
        fail "the start $start is after the end of the record"
    }
    set low  Inf
    set high -Inf
    foreach time $times value $values {
        number $value "a value of the record"
        if {$time >= $start} {
            set low  [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [list $low $high]
}

# ----------------------------------------------------------------------------
# RF figures
# ----------------------------------------------------------------------------

proc measure::dbm {watts} {
    number $watts "power"
    if {$watts <= 0} {
        fail "a power of $watts W has no level in dBm"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

proc measure::watts {dbm} {
    number $dbm "level"
    return [expr {1e-3 * pow(10.0, $dbm / 10.0)}]
}

# Open-circuit peak voltage of a source of resistance r that offers dbm
proc measure::source_peak {dbm r} {
    return [expr {sqrt(8.0 * $r * [watts $dbm])}]
}

proc measure::pae {pout pin pdc} {
    foreach value [list $pout $pin $pdc] {
        number $value "power"
    }
    if {$pdc <= 0} {
        fail "PAE needs a DC power above 0, not $pdc"
    }
    return [expr {100.0 * ($pout - $pin) / $pdc}]
}

# Drive at which the gain has fallen by drop dB from its value at the lowest
# drive, by linear interpolation between the two levels around it. Returns a
# dict: level (input dBm), output (dBm), below (index of the lower level)
# and fraction (0 to 1 toward the next level).
proc measure::compression {levels outputs drop} {
    if {[llength $levels] < 3 || [llength $levels] != [llength $outputs]} {
        fail "compression needs three or more drive levels, each with its output"
    }
    set last -Inf
    foreach level $levels output $outputs {
        number $level "drive level"
        number $output "output level"
        if {$level <= $last} {
            fail "drive levels must rise ($level after $last)"
        }
        set last $level
    }
    set small [expr {[lindex $outputs 0] - [lindex $levels 0]}]
    set target [expr {$small - $drop}]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set gain [expr {[lindex $outputs $index] - [lindex $levels $index]}]
        if {$gain <= $target} {
            set before [expr {$index - 1}]
            set previous [expr {[lindex $outputs $before] - [lindex $levels $before]}]
            set fraction [expr {double($previous - $target) / ($previous - $gain)}]
            set level [expr {[lindex $levels $before] + $fraction * ([lindex $levels $index] - [lindex $levels $before])}]
            return [dict create level $level output [expr {$level + $target}] below $before fraction $fraction small $small]
        }
    }
    fail "the gain never falls $drop dB below its small-signal [format %.2f $small] dB over these drive levels"
}

# A value between two drive levels, at the place that compression found
proc measure::between {values below fraction} {
    if {$below < 0 || $below + 1 >= [llength $values] || $fraction < 0 || $fraction > 1} {
        fail "no pair of values at index $below and fraction $fraction"
    }
    set low [number [lindex $values $below] "value"]
    set high [number [lindex $values [expr {$below + 1}]] "value"]
    return [expr {$low + $fraction * ($high - $low)}]
}

# The largest value of a dict of named values, as {name value}
proc measure::worst {named} {
    if {[dict size $named] == 0} {
        fail "no values to pick the worst of"
    }
    set found {}
    dict for {name value} $named {
        number $value $name
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

# Spread of a list as (largest - smallest) / mean, in percent
proc measure::spread {values} {
    if {[llength $values] < 2} {
        fail "a spread needs two or more values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value "value"]}]
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean <= 0} {
        fail "a spread needs a mean above 0"
    }
    set sorted [lsort -real $values]
    return [expr {100.0 * ([lindex $sorted end] - [lindex $sorted 0]) / $mean}]
}

# ----------------------------------------------------------------------------
# Two-port stability
# ----------------------------------------------------------------------------
# Complex numbers are lists {real imaginary}.

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Rollett's stability factor K of one frequency
proc measure::rollett {s11 s12 s21 s22} {
    foreach value [concat $s11 $s12 $s21 $s22] {
        number $value "S-parameter"
    }
    set delta [cabs [csub [cmul $s11 $s22] [cmul $s12 $s21]]]
    set loop [expr {2.0 * [cabs $s12] * [cabs $s21]}]
    if {$loop == 0} {
        fail "K is unbounded where S12 S21 is 0"
    }
    return [expr {(1.0 - pow([cabs $s11], 2) - pow([cabs $s22], 2) + $delta * $delta) / $loop}]
}

# Least K over a table with columns frequency and s11_re, s11_im and so on
# for the four S-parameters; returns {k frequency}
proc measure::least_k {table} {
    set frequencies [column $table frequency]
    set least {}
    set index 0
    foreach frequency $frequencies {
        set parts {}
        foreach name {s11 s12 s21 s22} {
            lappend parts [list [lindex [column $table ${name}_re] $index] [lindex [column $table ${name}_im] $index]]
        }
        set k [rollett {*}$parts]
        if {$least eq "" || $k < [lindex $least 0]} {
            set least [list $k $frequency]
        }
        incr index
    }
    return $least
}

# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------
# devices maps a device name to the table columns of its drain, gate, source
# and body, where 0 stands for ground. Returns the peak of each of the six terminal pairs, as a dict
# keyed m1_ds, m1_dg and so on.

proc measure::terminal_peaks {table devices start stop} {
    set times [column $table time]
    set peaks [dict create]
    dict for {device nodes} $devices {
        if {[llength $nodes] != 4} {
            fail "device $device needs drain, gate, source and body columns"
        }
        foreach terminal {d g s b} node $nodes {
            if {$node eq "0"} {
                set wave($terminal) [lmap time $times {expr {0.0}}]
            } else {
                set wave($terminal) [column $table $node]
            }
        }
        foreach pair {ds dg gs db gb sb} {
            set first [string index $pair 0]
            set second [string index $pair 1]
            set difference [lmap one $wave($first) other $wave($second) {expr {$one - $other}}]
            dict set peaks ${device}_$pair [peak $times $difference $start $stop]
        }
    }
    return $peaks
}
