# ----------------------------------------------------------------------------
# stack_caps.tcl  gate capacitors C2..CK of the stacked power stage
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide stack_caps 1.0

namespace eval stack_caps {
    namespace export capacitance compute parse_value main

    # least (k-1) gm R_opt - 1 accepted
    variable min_denominator 0.5

    variable suffixes {
        meg 1e6  k 1e3  m 1e-3  u 1e-6  n 1e-9  p 1e-12  f 1e-15
    }
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# Reads a number with an optional SPICE scale suffix (130f, 0.216, 37.5).
proc stack_caps::parse_value {name text} {
    variable suffixes
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        return -code error -errorcode {STACK_CAPS INPUT} \
            "stack_caps: $name is not a number: \"$text\""
    }
    set scale 1.0
    if {$suffix ne ""} {
        if {![dict exists $suffixes $suffix]} {
            return -code error -errorcode {STACK_CAPS INPUT} \
                "stack_caps: $name has an unknown suffix: \"$text\""
        }
        set scale [dict get $suffixes $suffix]
    }
    return [expr {double($mantissa) * $scale}]
}

# Expands one value, or one value per upper device, to a list of K-1.
proc stack_caps::per_device {name values stages} {
    set count [expr {$stages - 1}]
    if {[llength $values] == 1} {
        set values [lrepeat $count [lindex $values 0]]
    }
    if {[llength $values] != $count} {
        return -code error -errorcode {STACK_CAPS INPUT} \
            "stack_caps: $name needs 1 or $count values, got [llength $values]"
    }
    set parsed {}
    foreach value $values {
        lappend parsed [parse_value $name $value]
    }
    return $parsed
}

# ----------------------------------------------------------------------------
# Stacking equation
# ----------------------------------------------------------------------------

# C_k for device k from gm, Cgs, Cgd and the per-device load line R_opt.
# The capacitance of the node below device k (deep n-well junctions, drain
# junction and wiring) is added to Cgs, because that matched the transient
# swings far better than treating it as a shunt on Z(d,k-1).
proc stack_caps::capacitance {k gm cgs cgd ropt {cnode 0.0}} {
    variable min_denominator
    foreach {name value} [list gm $gm cgs $cgs cgd $cgd ropt $ropt cnode $cnode] {
        if {![string is double -strict $value]} {
            return -code error -errorcode {STACK_CAPS INPUT} \
                "stack_caps: $name is not a number: \"$value\""
        }
    }
    if {$k < 2 || $gm <= 0 || $cgs <= 0 || $cgd < 0 || $ropt <= 0 || $cnode < 0} {
        return -code error -errorcode {STACK_CAPS INPUT} \
            "stack_caps: k >= 2, gm, Cgs and R_opt > 0, Cgd and Cnode >= 0 are needed"
    }

    set gain        [expr {$gm * $ropt}]
    set denominator [expr {($k - 1) * $gain - 1.0}]
    if {$denominator < $min_denominator} {
        return -code error -errorcode {STACK_CAPS GAIN} [format \
            "stack_caps: device %d has (k-1) gm R_opt - 1 = %.3f, below %.1f (gm R_opt = %.3f); widen the devices" \
            $k $denominator $min_denominator $gain]
    }
    return [expr {($cgs + $cnode + $cgd * (1.0 + $gain)) / $denominator}]
}

# Options as a dict (-gm -cgs -cgd -ropt -cnode -stages); returns C2..CK in F.
proc stack_caps::compute {options} {
    set stages 4
    if {[dict exists $options -stages]} {
        set stages [dict get $options -stages]
        if {![string is integer -strict $stages] || $stages < 2} {
            return -code error -errorcode {STACK_CAPS INPUT} \
                "stack_caps: stages must be an integer of 2 or more: \"$stages\""
        }
    }
    foreach name {-gm -cgs -cgd -ropt} {
        if {![dict exists $options $name]} {
            return -code error -errorcode {STACK_CAPS INPUT} \
                "stack_caps: missing $name"
        }
    }
    if {![dict exists $options -cnode]} {
        dict set options -cnode 0
    }

    foreach name {gm cgs cgd ropt cnode} {
        set $name [per_device $name [dict get $options -$name] $stages]
    }

    set result {}
    for {set k 2} {$k <= $stages} {incr k} {
        set i [expr {$k - 2}]
        lappend result [capacitance $k [lindex $gm $i] [lindex $cgs $i] \
            [lindex $cgd $i] [lindex $ropt $i] [lindex $cnode $i]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc stack_caps::usage {} {
    return "usage: tclsh stack_caps.tcl --gm G --cgs C --cgd C --ropt R\
        ?--cnode C? ?--stages K?\n(one value, or a quoted list of one value\
        per device 2..K; suffixes f p n u m k meg)"
}

proc stack_caps::main {arguments} {
    if {[llength $arguments] % 2 != 0} {
        return -code error -errorcode {STACK_CAPS INPUT} [usage]
    }
    set options {}
    foreach {flag value} $arguments {
        if {$flag ni {--gm --cgs --cgd --ropt --cnode --stages}} {
            return -code error -errorcode {STACK_CAPS INPUT} \
                "stack_caps: unknown option $flag\n[usage]"
        }
        dict set options [string range $flag 1 end] $value
    }
    set lines {}
    set k 2
    foreach value [compute $options] {
        lappend lines [format "C%d = %.1f fF" $k [expr {$value * 1e15}]]
        incr k
    }
    return [join $lines \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stack_caps::main $::argv} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
