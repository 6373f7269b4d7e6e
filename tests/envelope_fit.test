# ----------------------------------------------------------------------------
# envelope_fit.test  tests of the envelope model fit
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file normalize [info script]]] .. tools envelope_fit.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc relative {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

set levels {-24 -14 -9 -6 -3 -1 1 3}

# The parameters that model_sweep_synthetic.txt was computed from
set truth [dict create gain_small 9.0 gain_large 14.0 a_expand 0.04 n_code 1.5 a_sat 1.3 \
    smooth 1.2 v_knee 0.7 phi_small 20.0 phi_code 0.8 phi_vbat 3.0 alpha -40.0 beta 3.0]

# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

# 0.1 V in: gain 13 - 4 / (1 + 4) = 12.2, linear 1.22 V, Rapp with p = 1
# gives 1.22 / sqrt(1 + (1.22 / 1.35)^2) = 0.90515 V; phase -10 x 0.01 / 1.01
test response-1 {a hand-worked point of the equations} -body {
    set parameters [dict create gain_small 9.0 gain_large 13.0 a_expand 0.05 n_code 1.0 a_sat 1.35 \
        smooth 1.0 v_knee 0.6 phi_small 0.0 phi_code 0.0 phi_vbat 0.0 alpha -10.0 beta 1.0]
    lassign [envelope_fit::response $parameters 0.1 3.0 8] output phase
    list [near $output 0.905149 1e-5] [near $phase -0.0990099 1e-6]
} -result {1 1}

test response-2 {a lower battery lowers the ceiling in proportion to the headroom} -body {
    set parameters [dict replace $truth gain_small 1000.0 gain_large 1000.0 smooth 20.0]
    lassign [envelope_fit::response $parameters 1.0 3.0 8] high
    lassign [envelope_fit::response $parameters 1.0 1.85 8] low
    list [near $high 1.3 0.01] [near $low 0.65 0.01]
} -result {1 1}

test response-3 {the small-signal gain follows the bias current to the power n_code} -body {
    lassign [envelope_fit::response $truth 1e-4 3.0 8] middle
    lassign [envelope_fit::response $truth 1e-4 3.0 0] lowest
    relative [expr {$lowest / $middle}] [expr {pow(17.0 / 25.0, 1.5)}] 1e-4
} -result 1

test response-4 {the small-signal phase moves by phi_code a code and phi_vbat a volt} -body {
    lassign [envelope_fit::response $truth 1e-4 3.0 8] output middle
    lassign [envelope_fit::response $truth 1e-4 2.4 0] output moved
    near [expr {$moved - $middle}] [expr {-8 * 0.8 - 0.6 * 3.0}] 1e-6
} -result 1

test levels-1 {0 dBm is 0.316 V peak at 50 ohm, and back} -body {
    list [near [envelope_fit::amplitude 0] 0.316228 1e-6] [near [envelope_fit::level 0.316228] 0 1e-5]
} -result {1 1}

test wrap-1 {phases wrap into a half turn either side} -body {
    list [envelope_fit::wrap 190] [envelope_fit::wrap -190] [envelope_fit::wrap 180] [envelope_fit::wrap 30]
} -result {-170.0 170.0 180.0 30.0}

# ----------------------------------------------------------------------------
# Fit of a known curve
# ----------------------------------------------------------------------------

test fit-1 {the synthetic sweep gives back its parameters} -body {
    set fitted [envelope_fit::fit [envelope_fit::read_sweep [file join $cases model_sweep_synthetic.txt]] $levels]
    set result {}
    foreach name {gain_small gain_large a_expand a_sat smooth alpha} {
        lappend result [relative [dict get $fitted $name] [dict get $truth $name] 0.02]
    }
    lappend result [near [dict get $fitted n_code] 1.5 0.05] [near [dict get $fitted v_knee] 0.7 0.02] \
        [near [dict get $fitted phi_small] 20.0 0.05] [near [dict get $fitted phi_code] 0.8 0.01] \
        [near [dict get $fitted phi_vbat] 3.0 0.05] [expr {[dict get $fitted rms_db] < 0.01}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test fit-2 {a sweep with its phases turned over fits every phase term with the other sign} -body {
    set points {}
    foreach point [envelope_fit::read_sweep [file join $cases model_sweep_synthetic.txt]] {
        lset point 4 [expr {-[lindex $point 4]}]
        lappend points $point
    }
    set fitted [envelope_fit::fit $points $levels]
    list [relative [dict get $fitted alpha] 40.0 0.02] [near [dict get $fitted phi_small] -20.0 0.05] \
        [near [dict get $fitted phi_code] -0.8 0.01] [near [dict get $fitted phi_vbat] -3.0 0.05]
} -result {1 1 1 1}

test fit-3 {one drive at each other battery gives back the knee and every slope} -body {
    set points {}
    foreach point [envelope_fit::read_sweep [file join $cases model_sweep_synthetic.txt]] {
        lassign $point drive vbat
        if {$vbat == 3.0 || ($vbat == 2.4 && $drive == -1) || ($vbat == 3.6 && $drive == -6)} {
            lappend points $point
        }
    }
    set fitted [envelope_fit::fit $points $levels]
    list [llength $points] [near [dict get $fitted v_knee] 0.7 0.02] [near [dict get $fitted phi_vbat] 3.0 0.05] \
        [near [dict get $fitted n_code] 1.5 0.05] [near [dict get $fitted phi_code] 0.8 0.01] \
        [relative [dict get $fitted a_sat] 1.3 0.02] [expr {[dict get $fitted rms_db] < 0.01}]
} -result {12 1 1 1 1 1 1}

test card-1 {the model card carries every parameter and the reference} -body {
    set line [envelope_fit::card envelope $truth]
    list [string match ".model envelope kelstack_env gain_small=9 *" $line] \
        [string match "* v_knee=0.7 *" $line] [string match "* vbat_ref=3.0 code_ref=8.0" $line]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Missing and garbled sweeps
# ----------------------------------------------------------------------------

test sweep-1 {a main level missing fails} -body {
    envelope_fit::fit [envelope_fit::read_sweep [file join $cases model_sweep_missing_level.txt]] $levels
} -returnCodes error -match glob -result {*has no point at -6 dBm*}

test sweep-2 {a value that is not a number fails} -body {
    envelope_fit::read_sweep [file join $cases model_sweep_not_number.txt]
} -returnCodes error -match glob -result {*row 5, phase_deg: 'nan' is not a finite number*}

test sweep-3 {five main drives fail} -body {
    envelope_fit::fit [envelope_fit::read_sweep [file join $cases model_sweep_short.txt]] {-24 -9 -3 1 3}
} -returnCodes error -match glob -result {*need six or more drives at 3.0 V, code 8, and the sweep holds 5}

test sweep-4 {a row with a column missing fails} -body {
    envelope_fit::read_sweep [file join $cases model_sweep_columns.txt]
} -returnCodes error -match glob -result {*row 8 has 4 values for 5 columns*}

test sweep-5 {a missing file fails} -body {
    envelope_fit::read_sweep [file join $cases model_sweep_absent.txt]
} -returnCodes error -match glob -result {no sweep *}

test sweep-6 {no point at another battery fails} -body {
    set points {}
    foreach point [envelope_fit::read_sweep [file join $cases model_sweep_synthetic.txt]] {
        if {[lindex $point 1] == 3.0} {
            lappend points $point
        }
    }
    lappend points {-24 3.0 4 -5 20} {-24 3.0 12 -3 20} {-14 3.0 4 7 20} {-14 3.0 12 8 20}
    envelope_fit::fit $points $levels
} -returnCodes error -match glob -result {*another battery*}

test sweep-7 {a single point at another battery fails} -body {
    set points {}
    foreach point [envelope_fit::read_sweep [file join $cases model_sweep_synthetic.txt]] {
        lassign $point drive vbat
        if {$vbat == 3.0 || ($vbat == 2.4 && $drive == -1)} {
            lappend points $point
        }
    }
    envelope_fit::fit $points $levels
} -returnCodes error -match glob -result {*two or more points at another battery, and the sweep holds 1}

test sweep-8 {a single point at another code fails, code 0 or code 15} -body {
    set result {}
    foreach dropped {0 15} {
        set points {}
        foreach point [envelope_fit::read_sweep [file join $cases model_sweep_synthetic.txt]] {
            if {[lindex $point 2] != $dropped} {
                lappend points $point
            }
        }
        catch {envelope_fit::fit $points $levels} message
        lappend result [string match {*two or more points at another code, and the sweep holds 1} $message]
    }
    set result
} -result {1 1}

cleanupTests
