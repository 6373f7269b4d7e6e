# ----------------------------------------------------------------------------
# envelope_fit.tcl  fit of the kelstack_env model to transistor sweeps
# ----------------------------------------------------------------------------
# Amplitudes are in volts peak at 50 ohm on both sides: the input is the
# available wave of the source and the output the voltage across the load,
# so P = A^2 / 100 ohm at both. The equations are those of kelstack_env.va.
# Every procedure raises an error with the code FIT on input it can't use.

package require Tcl 8.6
package provide kelstack::envelope_fit 1.0

namespace eval envelope_fit {
    variable names   {gain_small gain_large a_expand n_code a_sat smooth v_knee phi_small phi_code phi_vbat alpha beta}
    variable columns {drive_dbm vbat code pout_dbm phase_deg}
    variable vbat_ref 3.0
    variable code_ref 8.0
}

proc envelope_fit::fail {message} {
    return -code error -errorcode {FIT} $message
}

proc envelope_fit::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$what: '$value' is not a finite number"
    }
    return $value
}

proc envelope_fit::amplitude {dbm} {
    return [expr {sqrt(100.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

proc envelope_fit::level {amplitude} {
    if {$amplitude <= 0} {
        fail "an amplitude of $amplitude V has no level in dBm"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
}

# Wraps a phase in degrees into (-180, 180]
proc envelope_fit::wrap {degrees} {
    set wrapped [expr {fmod($degrees + 180.0, 360.0)}]
    if {$wrapped <= 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {$wrapped - 180.0}]
}

# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

# Output amplitude, phase in degrees and drive relative to saturation
proc envelope_fit::response {parameters amplitude vbat code} {
    variable vbat_ref
    variable code_ref
    dict with parameters {}
    set square [expr {$amplitude * $amplitude}]
    set bias [expr {(17.0 + $code) / (17.0 + $code_ref)}]
    set gain_ss [expr {$gain_small * pow(max($bias, 1e-3), $n_code)}]
    set gain [expr {$gain_large - ($gain_large - $gain_ss) / (1.0 + $square / ($a_expand * $a_expand))}]
    set linear [expr {$gain * $amplitude}]
    set ceiling [expr {$a_sat * max($vbat - $v_knee, 1e-3) / ($vbat_ref - $v_knee)}]
    set drive [expr {$linear / $ceiling}]
    set output [expr {$linear / pow(1.0 + pow($drive, 2.0 * $smooth), 0.5 / $smooth)}]
    set phase [expr {$phi_small + $phi_code * ($code - $code_ref) + $phi_vbat * ($vbat - $vbat_ref) \
        + $alpha * $square / (1.0 + $beta * $square)}]
    return [list $output $phase]
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
# One header line, then one row per transistor run: drive (dBm available),
# battery (V), trim code, output (dBm into 50 ohm), phase (degrees against
# the source).

proc envelope_fit::read_sweep {path} {
    variable columns
    if {![file readable $path]} {
        fail "no sweep $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        fail "$path: the header must read '$columns', not '$header'"
    }

    set points {}
    set row 1
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            fail "$path: row $row has [llength $words] values for [llength $columns] columns"
        }
        foreach name $columns word $words {
            number $word "$path row $row, $name"
        }
        lappend points $words
        incr row
    }
    return $points
}

proc envelope_fit::write_sweep {path points} {
    variable columns
    set stream [open $path w]
    puts $stream [join $columns " "]
    foreach point $points {
        puts $stream [join $point " "]
    }
    close $stream
}

# Fails unless the sweep holds every main level at the reference battery and
# code, and one point more than each group of parameters needs: six or more
# main drives for the five of the AM-AM curve, and two or more points at
# another battery (knee, battery phase slope) and at another code (bias
# exponent, code phase slope)
proc envelope_fit::check_sweep {points levels} {
    variable vbat_ref
    variable code_ref
    set supplies 0
    set codes 0
    set found {}
    foreach point $points {
        lassign $point drive vbat code pout phase
        if {$drive < -60 || $drive > 30 || $vbat <= 0 || $vbat > 6 || $code < 0 || $code > 15} {
            fail "the point '$point' lies outside any sweep of kelstack"
        }
        if {abs($vbat - $vbat_ref) < 1e-6 && abs($code - $code_ref) < 1e-6} {
            lappend found $drive
        } elseif {abs($code - $code_ref) < 1e-6} {
            incr supplies
        } else {
            incr codes
        }
    }
    foreach level $levels {
        set present 0
        foreach drive $found {
            if {abs($drive - $level) < 1e-6} {
                set present 1
            }
        }
        if {!$present} {
            fail "the sweep at $vbat_ref V, code [expr {int($code_ref)}] has no point at $level dBm"
        }
    }
    set drives [llength [lsort -unique -real $found]]
    if {$drives < 6} {
        fail "the five parameters of the AM-AM curve need six or more drives at $vbat_ref V, code [expr {int($code_ref)}], and the sweep holds $drives"
    }
    if {$supplies < 2} {
        fail "the knee and the battery phase slope need two or more points at another battery, and the sweep holds $supplies"
    }
    if {$codes < 2} {
        fail "the bias exponent and the code phase slope need two or more points at another code, and the sweep holds $codes"
    }
}

# ----------------------------------------------------------------------------
# Linear algebra
# ----------------------------------------------------------------------------

# Solves a x = b by Gaussian elimination with partial pivoting
proc envelope_fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        set augmented($row) [concat [lindex $matrix $row] [list [lindex $vector $row]]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $augmented($row) $column]) > abs([lindex $augmented($pivot) $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $augmented($pivot) $column]) < 1e-300} {
            fail "the normal equations are singular"
        }
        if {$pivot != $column} {
            set swap $augmented($pivot)
            set augmented($pivot) $augmented($column)
            set augmented($column) $swap
        }
        set head $augmented($column)
        set pivot [lindex $head $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $augmented($row) $column] / $pivot}]
            set augmented($row) [lmap value $augmented($row) top $head {expr {$value - $factor * $top}}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $augmented($row) $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $augmented($row) $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $augmented($row) $row]}]
    }
    return $solution
}

proc envelope_fit::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Levenberg-Marquardt on a command that maps a vector to its residuals, with
# a forward-difference Jacobian and at most iterations steps. Returns the
# vector with the least sum of squares found.
proc envelope_fit::levenberg {command start iterations} {
    set current $start
    set residuals [{*}$command $current]
    set cost [sum_squares $residuals]
    set damping 1e-3
    set size [llength $start]
    for {set step 0} {$step < $iterations} {incr step} {
        set jacobian {}
        for {set index 0} {$index < $size} {incr index} {
            set delta [expr {1e-6 * max(abs([lindex $current $index]), 1e-2)}]
            set moved $current
            lset moved $index [expr {[lindex $current $index] + $delta}]
            lappend jacobian [lmap high [{*}$command $moved] low $residuals {expr {($high - $low) / $delta}}]
        }
        set normal {}
        set gradient {}
        for {set row 0} {$row < $size} {incr row} {
            set line {}
            for {set column 0} {$column < $size} {incr column} {
                set sum 0.0
                foreach a [lindex $jacobian $row] b [lindex $jacobian $column] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach a [lindex $jacobian $row] r $residuals {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }

        set improved 0
        for {set attempt 0} {$attempt < 12} {incr attempt} {
            set damped $normal
            for {set row 0} {$row < $size} {incr row} {
                set diagonal [lindex $normal $row $row]
                lset damped $row $row [expr {$diagonal + $damping * max($diagonal, 1e-12)}]
            }
            if {[catch {solve $damped $gradient} change]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial [lmap value $current move $change {expr {$value + $move}}]
            if {[catch {{*}$command $trial} trial_residuals]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial_cost [sum_squares $trial_residuals]
            if {$trial_cost < $cost} {
                set gain [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
                set current $trial
                set residuals $trial_residuals
                set cost $trial_cost
                set damping [expr {max($damping / 10.0, 1e-12)}]
                set improved 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved || $gain < 1e-12} {
            break
        }
    }
    return $current
}

# ----------------------------------------------------------------------------
# AM-AM
# ----------------------------------------------------------------------------
# Fitted in dB on the internal vector {ln gain_small, ln gain_large,
# ln a_expand, n_code, ln a_sat, ln smooth, v_knee}, so the gains, the
# corner and the smoothness stay positive. Clamping keeps v_knee and smooth
# inside the model's ranges.

proc envelope_fit::amplitudes_of {vector} {
    lassign $vector gain_small gain_large a_expand n_code a_sat smooth v_knee
    set smooth [expr {min(max($smooth, log(0.2)), log(20.0))}]
    set v_knee [expr {min(max($v_knee, 0.0), 2.3)}]
    set n_code [expr {min(max($n_code, -4.0), 4.0)}]
    return [dict create gain_small [expr {exp($gain_small)}] gain_large [expr {exp($gain_large)}] \
        a_expand [expr {exp($a_expand)}] n_code $n_code a_sat [expr {exp($a_sat)}] \
        smooth [expr {exp($smooth)}] v_knee $v_knee phi_small 0.0 phi_code 0.0 phi_vbat 0.0 alpha 0.0 beta 0.0]
}

proc envelope_fit::amplitude_residuals {points vector} {
    set parameters [amplitudes_of $vector]
    set residuals {}
    foreach point $points {
        lassign $point drive vbat code pout
        lassign [response $parameters [amplitude $drive] $vbat $code] output
        lappend residuals [expr {[level $output] - $pout}]
    }
    return $residuals
}

# ----------------------------------------------------------------------------
# AM-PM
# ----------------------------------------------------------------------------
# For a given beta the phase is linear in phi_small, phi_code, phi_vbat and
# alpha, so each beta of a log grid gets its own least-squares solution and
# the best is refined by golden section.

proc envelope_fit::phase_terms {points beta} {
    variable vbat_ref
    variable code_ref
    set rows {}
    foreach point $points {
        lassign $point drive vbat code pout phase
        set square [expr {pow([amplitude $drive], 2)}]
        lappend rows [list 1.0 [expr {$code - $code_ref}] [expr {$vbat - $vbat_ref}] \
            [expr {$square / (1.0 + $beta * $square)}] $phase]
    }
    set normal {}
    set vector {}
    for {set row 0} {$row < 4} {incr row} {
        set line {}
        for {set column 0} {$column < 4} {incr column} {
            set sum 0.0
            foreach terms $rows {
                set sum [expr {$sum + [lindex $terms $row] * [lindex $terms $column]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach terms $rows {
            set sum [expr {$sum + [lindex $terms $row] * [lindex $terms 4]}]
        }
        lappend vector $sum
    }
    set solution [solve $normal $vector]
    set cost 0.0
    foreach terms $rows {
        set error [expr {-[lindex $terms 4]}]
        foreach term [lrange $terms 0 3] value $solution {
            set error [expr {$error + $term * $value}]
        }
        set cost [expr {$cost + $error * $error}]
    }
    return [concat [list $cost] $solution]
}

proc envelope_fit::fit_phase {points} {
    set best {}
    for {set index -1} {$index <= 60} {incr index} {
        set beta [expr {$index < 0 ? 0.0 : pow(10.0, -3.0 + $index * 0.1)}]
        set found [phase_terms $points $beta]
        if {$best eq "" || [lindex $found 0] < [lindex $best 0]} {
            set best [concat $found [list $beta $index]]
        }
    }
    set index [lindex $best 6]
    if {$index >= 0} {
        set low [expr {-3.0 + max($index - 1, 0) * 0.1}]
        set high [expr {-3.0 + min($index + 1, 60) * 0.1}]
        set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
        for {set step 0} {$step < 40} {incr step} {
            set one [expr {$high - $ratio * ($high - $low)}]
            set two [expr {$low + $ratio * ($high - $low)}]
            if {[lindex [phase_terms $points [expr {pow(10.0, $one)}]] 0] < [lindex [phase_terms $points [expr {pow(10.0, $two)}]] 0]} {
                set high $two
            } else {
                set low $one
            }
        }
        set beta [expr {pow(10.0, ($low + $high) / 2.0)}]
        set found [phase_terms $points $beta]
        if {[lindex $found 0] < [lindex $best 0]} {
            set best [concat $found [list $beta $index]]
        }
    }
    lassign $best cost phi_small phi_code phi_vbat alpha beta
    return [dict create phi_small $phi_small phi_code $phi_code phi_vbat $phi_vbat alpha $alpha beta $beta]
}

# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------

# Fits every parameter to the points; returns the parameters, with the rms
# errors in dB and degrees as rms_db and rms_deg
proc envelope_fit::fit {points levels {iterations 200}} {
    variable vbat_ref
    variable code_ref
    check_sweep $points $levels

    set main {}
    foreach point $points {
        lassign $point drive vbat code pout
        if {abs($vbat - $vbat_ref) < 1e-6 && abs($code - $code_ref) < 1e-6} {
            lappend main [list $drive $pout]
        }
    }
    set main [lsort -real -index 0 $main]
    lassign [lindex $main 0] lowest lowest_out
    set gain_small [expr {[amplitude $lowest_out] / [amplitude $lowest]}]
    set gain_large $gain_small
    set a_sat 0.0
    foreach pair $main {
        lassign $pair drive pout
        set gain_large [expr {max($gain_large, [amplitude $pout] / [amplitude $drive])}]
        set a_sat [expr {max($a_sat, [amplitude $pout])}]
    }
    set a_expand [amplitude [expr {$lowest + 6.0}]]

    # a few fixed starts, because the expansion and the Rapp corner trade
    # against each other on eight levels
    set best {}
    foreach smooth {0.7 1.5 3.0} expand {1.0 2.0 4.0} {
        set start [list [expr {log($gain_small)}] [expr {log($gain_large * 1.3)}] \
            [expr {log($a_expand * $expand)}] 1.0 [expr {log($a_sat * 1.1)}] [expr {log($smooth)}] 0.5]
        set vector [levenberg [list [namespace current]::amplitude_residuals $points] $start $iterations]
        set cost [sum_squares [amplitude_residuals $points $vector]]
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost $vector]
        }
    }
    lassign $best cost vector
    set parameters [amplitudes_of $vector]
    dict for {name value} [fit_phase $points] {
        dict set parameters $name $value
    }

    set sum_db 0.0
    set sum_deg 0.0
    foreach point $points {
        lassign $point drive vbat code pout phase
        lassign [response $parameters [amplitude $drive] $vbat $code] output angle
        set sum_db [expr {$sum_db + pow([level $output] - $pout, 2)}]
        set sum_deg [expr {$sum_deg + pow($angle - $phase, 2)}]
    }
    dict for {name value} $parameters {
        number $value "fitted $name"
    }
    dict set parameters rms_db [expr {sqrt($sum_db / [llength $points])}]
    dict set parameters rms_deg [expr {sqrt($sum_deg / [llength $points])}]
    return $parameters
}

# The model card line of a fitted parameter set
proc envelope_fit::card {name parameters} {
    variable names
    variable vbat_ref
    variable code_ref
    set line ".model $name kelstack_env"
    foreach key $names {
        append line [format " %s=%.10g" $key [dict get $parameters $key]]
    }
    append line " vbat_ref=$vbat_ref code_ref=$code_ref"
    return $line
}
