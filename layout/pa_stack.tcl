# ----------------------------------------------------------------------------
# pa_stack.tcl  layout of the four-high power stack
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Each size that tuning may move is one line here, and the schematic must
# carry the same. Every gate capacitor is a set of square cap_mim_m3_1 units,
# half of them on each side of the stack, and so is every gate stopper.

set fingers(M1a)    80
set fingers(M1b)    80
set fingers(M2)     160
set fingers(M3)     160
set fingers(M4)     240
set fingers(MR)     16
set row_fingers     40
set finger_width    2.5
set gate_length     0.15

set cap_units(C2)   4
set cap_side(C2)    17.44
set cap_units(C3)   2
set cap_side(C3)    5.615
set cap_units(C4)   2
set cap_side(C4)    4.92

# The generator draws a res_high_po body 0.16 um shorter than L, and Magic's
# full rules refuse a body under 0.35 um (P+ poly.1a), so the stoppers pass
# them only from L 0.51 on.
set stopper_units   8
set stopper_length  0.51
set tie_length      22

# Setting switches and their inverter, as total width (um) and fingers, all at
# the stack's gate length.
set switch(MSN)     {60 12}
set switch(MSP)     {60 12}
set switch(MSH)     {10 2}
set switch(MIP)     {2 1}
set switch(MIN)     {1 1}

# Gate feeds RGN and RGP, each a res_high_po of W 0.35 as total length (um)
# and equal series segments, which the schematic carries one by one.
set feed_length     100
set feed_segments   4

# ----------------------------------------------------------------------------
# Pitches and spacings (um)
# ----------------------------------------------------------------------------
# The finger and row pitches are those of the kit's generator at L 0.15.
# Magic rebuilds an isolated p-well from the GDS by growing diffusion and taps
# and closing gaps up to 1.1 um, so each tap ring sits closer than that to
# the fingers, or their body would part from its taps.

set pitch           0.48
set row_pitch       [expr {$finger_width + 1.09}]
set comb_pitch      1.6
set comb_width      1.2
set rep_line        0.7
set tap_side        0.5
set tap_end         0.95
set hole_margin     0.3
set deep_margin     1.8
set well_margin     2.3
set bus_height      4.0
set well_gap        6.5
set side_gap        1.5
set rail_width      3.0
set switch_floor    1.4
set switch_gap      2.0

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc area {x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# contact with the kit's enclosures
proc via {kind x y width height} {
    area [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::${kind}_draw
}

# via stack up to m3
proc lift {x y {from m1}} {
    if {$from eq "li"} {
        via mcon $x $y 0.6 0.17
    }
    via via1 $x $y 0.6 0.26
    via via2 $x $y 0.6 0.28
}

proc ring {layer box width} {
    lassign $box x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# tap ring inside a box
proc tap_ring {diffusion contact box} {
    ring $diffusion $box 0.41
    ring locali $box 0.41
    ring $contact [grow $box -0.12] 0.17
}

# tap ring around fingers
proc tap_box {diffusion} {
    global tap_side tap_end
    lassign $diffusion x1 y1 x2 y2
    return [grow [list [expr {$x1 - $tap_side}] [expr {$y1 - $tap_end}] \
                       [expr {$x2 + $tap_side}] [expr {$y2 + $tap_end}]] 0.41]
}

proc net_label {name layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

proc port_label {name layer index x y} {
    net_label $name $layer $x $y
    port make $index
}

# generated device cell
proc generate {cell device parameters} {
    load $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}

# cell origin at x, y
proc place {cell x y {orient ""}} {
    area $x $y $x $y
    getcell $cell {*}$orient child 0 0 parent [grid $x]um [grid $y]um
}

# Switch of several fingers with column 0 at x0, centred on yc. Even columns
# join the lower m2 strap and odd ones the upper; the generator puts the gate
# contacts of even fingers below and of odd fingers above, and both bars run
# out to x_end on the gate rail.
proc switch_device {device x0 yc x_end} {
    global nf half device_type pitch
    set gap [expr {$device_type($device) eq "pfet" ? 0.205 : 0.16}]
    set span $half($device)
    place pa_stack_[string tolower $device] [expr {$x0 + $nf($device) * $pitch / 2.0}] $yc
    set strap(0) [list [expr {$yc - $span}] [expr {$yc - 0.1}]]
    set strap(1) [list [expr {$yc + 0.1}] [expr {$yc + $span}]]
    for {set j 0} {$j <= $nf($device)} {incr j} {
        lassign $strap([expr {$j % 2}]) y1 y2
        via via1 [expr {$x0 + $j * $pitch}] [expr {($y1 + $y2) / 2}] 0.26 [expr {$y2 - $y1 - 0.1}]
    }
    foreach side {0 1} {
        set last [expr {$nf($device) - ($nf($device) - $side) % 2}]
        rect m2 [expr {$x0 + $side * $pitch - 0.18}] [lindex $strap($side) 0] \
                [expr {$x0 + $last * $pitch + 0.18}] [lindex $strap($side) 1]
    }
    rect m1 [expr {$x0 + 0.5 * $pitch - 0.145}] [expr {$yc - $span - 0.5}] $x_end [expr {$yc - $span - $gap}]
    rect m1 [expr {$x0 + 1.5 * $pitch - 0.145}] [expr {$yc + $span + $gap}] $x_end [expr {$yc + $span + 0.5}]
}

# tap strip inside a box, its contacts along the middle
proc tap_strip {diffusion contact box} {
    rect $diffusion {*}$box
    rect locali {*}$box
    rect $contact {*}[grow $box -0.12]
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

if {$fingers(M1a) != $fingers(M1b)} {
    error "M1a and M1b: $fingers(M1a) and $fingers(M1b) fingers do not interleave"
}
set fingers(M1) [expr {$fingers(M1a) + $fingers(M1b)}]
foreach device {M1 M2 M3 M4} {
    set rows($device) [expr {$fingers($device) / $row_fingers}]
    if {$rows($device) * $row_fingers != $fingers($device)} {
        error "$device: $fingers($device) fingers do not fill rows of $row_fingers"
    }
}
if {$rows(M1) % 2} {
    error "M1: $rows(M1) rows do not split into lower and upper halves"
}
set rep_fingers  [expr {$fingers(MR) / $rows(M1)}]
set side_fingers [expr {$row_fingers / 2}]
if {$rep_fingers * $rows(M1) != $fingers(MR) || $rep_fingers % 2 || $rep_fingers < 4 || $side_fingers % 2} {
    error "MR: $fingers(MR) fingers do not split into even groups of 4 or more in the $rows(M1) rows of M1"
}
foreach cap {C2 C3 C4} {
    if {$cap_units($cap) % 2 || $cap_side($cap) < 2.0 || $cap_side($cap) > 30.0} {
        error "$cap: $cap_units($cap) units of $cap_side($cap) um make no legal pairs"
    }
}
if {$stopper_units % 2} {
    error "stoppers: $stopper_units units do not split between the two sides"
}
set feed_segment [expr {$feed_length / double($feed_segments)}]
if {$feed_segments % 2 || abs([grid $feed_segment] - $feed_segment) > 1e-6 || $feed_segment < 0.5} {
    error "RGN and RGP: $feed_length um do not split into $feed_segments equal segments, an even count on a 5 nm grid"
}
foreach device {MSN MSP MSH MIN MIP} {
    lassign $switch($device) width count
    set finger_size [expr {round(100.0 * $width / $count) / 100.0}]
    if {abs($finger_size * $count - $width) > 1e-6} {
        error "$device: $width um does not split into $count fingers on a 10 nm grid"
    }
    if {($count == 1) != ($device in {MIN MIP})} {
        error "$device: the inverter takes one finger a device and the switches several, not $count"
    }
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------

set finger [dict create w $finger_width l $gate_length guard 0]
generate pa_stack_m1 sky130_fd_pr__nfet_01v8 [dict merge $finger [dict create nf $side_fingers m $rows(M1)]]
generate pa_stack_mr sky130_fd_pr__nfet_01v8 [dict merge $finger [dict create nf $rep_fingers m $rows(M1)]]
foreach device {M2 M3 M4} {
    generate pa_stack_[string tolower $device] sky130_fd_pr__nfet_01v8 \
        [dict merge $finger [dict create nf $row_fingers m $rows($device)]]
}
# MSN is low Vt, because at ss, 1.62 V and g1's 0.75 V a standard device
# has little overdrive left.
foreach device {MSN MSP MSH MIN MIP} type {nfet pfet nfet nfet pfet} flavour {_lvt {} {} {} {}} {
    lassign $switch($device) width count
    set device_type($device) $type
    set nf($device)          $count
    set half($device)        [expr {$width / 2.0 / $count}]
    generate pa_stack_[string tolower $device] sky130_fd_pr__${type}_01v8$flavour \
        [dict merge $finger [dict create w [expr {2 * $half($device)}] nf $count]]
}
foreach cap {C2 C3 C4} {
    generate pa_stack_[string tolower $cap] sky130_fd_pr__cap_mim_m3_1 \
        [dict create w $cap_side($cap) l $cap_side($cap)]
}
generate pa_stack_tie sky130_fd_pr__res_high_po_0p35 [dict create l $tie_length guard 0]
generate pa_stack_feed sky130_fd_pr__res_high_po_0p35 \
    [dict create l $feed_segment nx $feed_segments guard 0]

# stopper columns, turned so that the heads face the stack and the caps
set half_units   [expr {$stopper_units / 2}]
set stopper_half [expr {($half_units * 5.73 + ($half_units - 1) * 0.48) / 2}]
set head_inner   [expr {($stopper_length - 0.16) / 2 + 0.055}]
set head_outer   [expr {$head_inner + 2.045}]
generate pa_stack_stopper sky130_fd_pr__res_high_po_5p73 \
    [dict create l $stopper_length nx $half_units guard 0]

load pa_stack

# ----------------------------------------------------------------------------
# Finger block
# ----------------------------------------------------------------------------
# A device is rows of fingers whose diffusion starts at y0. Every row has a
# source strap and a drain strap on m2, and the gate bars run on m1 between
# the rows. An m3 comb takes the drains up from the lowest drain strap and the
# sources down from the highest source strap, on into the buses. M1's rows
# hold MR's fingers at their centre, with MR's own drain strap pieces and gate
# bar pieces, which rep_d (centre) and rep_g (both sides) pick up on m3.
#
# M1a takes the left halves of M1's lower rows and the right halves of its
# upper rows, M1b the rest, so that both centroids sit on MR's. Between the
# lower and upper rows each side's bar is drawn twice, once on each row's own
# gate pads, and the gate rails are cut there; the lower and upper pieces of
# each rail are tapped at the next bar below and above.

proc block {device xc y0} {
    global rows row_fingers rep_fingers side_fingers pitch row_pitch finger_width
    global comb_pitch comb_width rep_line diffusion ymid comb gate_taps
    set n $rows($device)
    set half [expr {$finger_width / 2.0}]
    set pad_height 0.23
    set middle [expr {$y0 + $half + ($n - 1) * $row_pitch / 2.0}]
    set bottom $y0
    set top [expr {$y0 + ($n - 1) * $row_pitch + $finger_width}]
    set ymid($device) $middle

    # fingers
    if {$device eq "M1"} {
        set total [expr {$row_fingers + $rep_fingers}]
        set offset [expr {($side_fingers + $rep_fingers) / 2.0 * $pitch}]
        place pa_stack_m1 [expr {$xc - $offset}] $middle
        place pa_stack_mr $xc $middle
        place pa_stack_m1 [expr {$xc + $offset}] $middle
        set pieces [list 0 $side_fingers $side_fingers [expr {$side_fingers + $rep_fingers}] \
                         [expr {$side_fingers + $rep_fingers}] $total]
    } else {
        set total $row_fingers
        place pa_stack_[string tolower $device] $xc $middle
        set pieces [list 0 $total]
    }
    set reach [expr {$total / 2.0 * $pitch}]
    set left [expr {$xc - $reach}]
    set mr_reach [expr {$rep_fingers / 2.0 * $pitch}]
    set mr_bar [expr {$mr_reach - 0.075}]
    set rail [expr {$reach + 0.35}]
    set diffusion($device) [list [expr {$xc - $reach - 0.145}] $bottom [expr {$xc + $reach + 0.145}] $top]

    # row straps and vias
    for {set r 0} {$r < $n} {incr r} {
        set yc [expr {$bottom + $half + $r * $row_pitch}]
        set strap($r,s) [list [expr {$yc - $half}] [expr {$yc - 0.1}]]
        set strap($r,d) [list [expr {$yc + 0.1}] [expr {$yc + $half}]]
        for {set j 0} {$j <= $total} {incr j} {
            lassign $strap($r,[expr {$j % 2 ? "d" : "s"}]) y1 y2
            via via1 [expr {$left + $j * $pitch}] [expr {($y1 + $y2) / 2}] 0.26 [expr {$y2 - $y1 - 0.1}]
        }
        rect m2 [expr {$left - 0.18}] [lindex $strap($r,s) 0] [expr {$xc + $reach + 0.18}] [lindex $strap($r,s) 1]
        foreach {first last} $pieces {
            rect m2 [expr {$left + ($first + 1) * $pitch - 0.18}] [lindex $strap($r,d) 0] \
                    [expr {$left + ($last - 1) * $pitch + 0.18}] [lindex $strap($r,d) 1]
        }
    }

    # gate bars and rails
    for {set b 0} {$b <= $n} {incr b} {
        if {$b == 0} {
            set bar($b) [list [expr {$bottom - 0.5}] [expr {$bottom - 0.16}]]
        } elseif {$b == $n} {
            set bar($b) [list [expr {$top + 0.16}] [expr {$top + 0.5}]]
        } else {
            set bar($b) [list [expr {$bottom + ($b - 1) * $row_pitch + $finger_width + 0.16}] \
                              [expr {$bottom + $b * $row_pitch - 0.16}]]
        }
        lassign $bar($b) y1 y2
        if {$device eq "M1"} {
            set inner [expr {$left + ($side_fingers - 0.5) * $pitch + 0.145}]
            if {$b == $n / 2} {
                set spans [list $y1 [expr {$y1 + $pad_height}] [expr {$y2 - $pad_height}] $y2]
            } else {
                set spans [list $y1 $y2]
            }
            foreach {low high} $spans {
                rect m1 [expr {$xc - $rail - 0.5}] $low $inner $high
                rect m1 [expr {2 * $xc - $inner}] $low [expr {$xc + $rail + 0.5}] $high
            }
            rect m1 [expr {$xc - $mr_bar}] $y1 [expr {$xc + $mr_bar}] $y2
        } else {
            rect m1 [expr {$xc - $rail - 0.5}] $y1 [expr {$xc + $rail + 0.5}] $y2
        }
    }
    if {$device eq "M1"} {
        lassign $bar([expr {$n / 2}]) y1 y2
        set rail_spans [list [expr {$bottom - 0.5}] [expr {$y1 + $pad_height}] \
                             [expr {$y2 - $pad_height}] [expr {$top + 0.5}]]
        set gate_taps {}
        foreach b [list [expr {$n / 2 - 1}] [expr {$n / 2 + 1}]] {
            lappend gate_taps [expr {([lindex $bar($b) 0] + [lindex $bar($b) 1]) / 2}]
        }
    } else {
        set rail_spans [list [expr {$bottom - 0.5}] [expr {$top + 0.5}]]
    }
    foreach {y1 y2} $rail_spans {
        rect m1 [expr {$xc - $rail - 0.5}] $y1 [expr {$xc - $rail}] $y2
        rect m1 [expr {$xc + $rail}] $y1 [expr {$xc + $rail + 0.5}] $y2
    }

    # drain and source comb
    set stripes {}
    if {$device eq "M1"} {
        set first [expr {max($rep_line + 0.5, $mr_reach + 0.25) + $comb_width / 2}]
        for {set k 0} {$first + $k * $comb_pitch + $comb_width / 2 <= $reach + 0.18} {incr k} {
            set x [expr {$first + $k * $comb_pitch}]
            set kind [expr {$k % 2 ? "s" : "d"}]
            lappend stripes [expr {$xc - $x}] $kind [expr {$xc + $x}] $kind
        }
    } else {
        set most [expr {int(($reach + 0.18 - $comb_width / 2) / $comb_pitch)}]
        for {set i [expr {-$most}]} {$i <= $most} {incr i} {
            lappend stripes [expr {$xc + $i * $comb_pitch}] [expr {$i % 2 ? "s" : "d"}]
        }
    }
    set comb($device) $stripes
    set last [expr {$n - 1}]
    foreach {x kind} $stripes {
        set x1 [expr {$x - $comb_width / 2}]
        set x2 [expr {$x + $comb_width / 2}]
        if {$kind eq "d"} {
            rect m3 $x1 [lindex $strap(0,d) 0] $x2 [expr {$top + 2.0}]
        } else {
            rect m3 $x1 [expr {$bottom - 2.0}] $x2 [lindex $strap($last,s) 1]
        }
        for {set r 0} {$r < $n} {incr r} {
            lassign $strap($r,$kind) y1 y2
            via via2 $x [expr {($y1 + $y2) / 2}] [expr {$comb_width - 0.1}] [expr {$y2 - $y1 - 0.1}]
        }
    }

    # replica lines
    if {$device eq "M1"} {
        rect m3 [expr {$xc - 0.2}] [expr {$bottom - 1.9}] [expr {$xc + 0.2}] [lindex $strap($last,d) 1]
        for {set r 0} {$r < $n} {incr r} {
            lassign $strap($r,d) y1 y2
            via via2 $xc [expr {($y1 + $y2) / 2}] 0.3 [expr {$y2 - $y1 - 0.1}]
        }
        foreach x [list [expr {$xc - $rep_line}] [expr {$xc + $rep_line}]] {
            rect m3 [expr {$x - 0.2}] [expr {$bottom - 1.9}] [expr {$x + 0.2}] [lindex $bar($n) 1]
            for {set b 0} {$b <= $n} {incr b} {
                set y [expr {([lindex $bar($b) 0] + [lindex $bar($b) 1]) / 2}]
                via via1 $x $y 0.26 0.26
                via via2 $x $y 0.3 0.28
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------------
# From the bottom: the vss bus, M1 in its substrate guard ring, M2 to M4 each
# in a deep n-well of its own, and the rf_drain bus. The p-tap ring of each
# device ties to its sources on the bus below, and a bus between two devices
# covers their facing rings. Each deep n-well tie RW_k lies across the gap
# above its own well.

set xc 0.0

# M1 and its guard ring
block M1 $xc [expr {$bus_height + 2.3}]
set guard [tap_box $diffusion(M1)]
tap_ring psd psc $guard
foreach {x kind} $comb(M1) {
    if {$kind eq "s"} {
        lift $x [expr {[lindex $guard 1] + 0.205}] li
        rect m3 [expr {$x - $comb_width / 2}] [expr {$bus_height - 0.5}] [expr {$x + $comb_width / 2}] \
                [expr {[lindex $diffusion(M1) 1] - 1.9}]
    }
}

# deep n-well devices, each level at least as tall as its stoppers
set y [expr {[lindex $guard 3] + 2.0 + $well_margin + $tap_end + 0.41}]
foreach device {M2 M3 M4} previous {M1 M2 M3} {
    set height [expr {($rows($device) - 1) * $row_pitch + $finger_width}]
    if {$previous ne "M1"} {
        set y [expr {max($y, $ymid($previous) + 2 * $stopper_half + 1.5 - $height / 2)}]
    }
    block $device $xc $y
    set ptap [tap_box $diffusion($device)]
    tap_ring psd psc $ptap
    foreach {x kind} $comb($device) {
        if {$kind eq "s"} {
            lift $x [expr {[lindex $ptap 1] + 0.205}] li
        }
    }
    set hole [grow $ptap $hole_margin]
    set deep($device) [grow $ptap $deep_margin]
    set outer($device) [grow $ptap $well_margin]
    rect dnwell {*}$deep($device)
    ring nwell $outer($device) [expr {$well_margin - $hole_margin}]
    rect pwell {*}$hole
    tap_ring nsd nsc [grow $hole 0.91]
    set ntap($device) [list [expr {[lindex $hole 3] + 0.705}] [expr {[lindex $hole 2] + 0.91}]]
    set y [expr {[lindex $deep($device) 3] + $well_gap + $deep_margin + $tap_end + 0.41}]
}

# ----------------------------------------------------------------------------
# Buses and deep n-well ties
# ----------------------------------------------------------------------------

# buses
set column [expr {([lindex $outer(M4) 2] - [lindex $outer(M4) 0]) / 2}]
set cell_top [expr {[lindex $deep(M4) 3] + $well_gap}]
foreach {net below above} {d1 M1 M2 d2 M2 M3 d3 M3 M4} {
    set bus($net) [list [expr {[lindex $diffusion($below) 3] + 1.0}] [expr {[lindex $diffusion($above) 1] - 1.0}]]
}
set bus(rf_drain) [list [expr {[lindex $diffusion(M4) 3] + 1.0}] $cell_top]
foreach net {d1 d2 d3 rf_drain} {
    rect m3 [expr {$xc - $column}] [lindex $bus($net) 0] [expr {$xc + $column}] [lindex $bus($net) 1]
}

# deep n-well ties
foreach device {M2 M3 M4} net {dnw2 dnw3 dnw4} {
    set y [expr {[lindex $deep($device) 3] + $well_gap / 2}]
    place pa_stack_tie $xc $y 90
    set end [expr {$tie_length / 2.0 + 1.0}]
    set contact [expr {min($end, [lindex $ntap($device) 1] - $xc - 0.3)}]
    rect m1 [expr {$xc - $end - 0.3}] $y [expr {$xc - $end + 0.3}] [expr {$y + 1.0}]
    lift [expr {$xc - $end}] [expr {$y + 1.0}]
    rect m1 [expr {$xc + $contact - 0.3}] [expr {[lindex $ntap($device) 0] - 0.2}] [expr {$xc + $end + 0.3}] $y
    via mcon [expr {$xc + $contact}] [lindex $ntap($device) 0] 0.17 0.17
    set tie($net) [list [expr {$xc + $end}] [expr {$y - 1.0}]]
}

# ----------------------------------------------------------------------------
# Bottom edge
# ----------------------------------------------------------------------------
# Each gate rail of M1 leaves on m1 twice: its lower piece to a near m2 line
# beside the guard ring and its upper piece to a far one. On the left the
# lower piece is g1 and the upper g1b, on the right the other way round. All
# four lines drop to the links under the vss bus, g1 on m2 and g1b on m1,
# which run on to the setting switches on the right. The replica lines turn
# to m4 above the bus and cross it to the cell's bottom edge.

# g1 and g1b lines
set link(g1)  {1.0 2.2}
set link(g1b) {2.6 3.4}
set near_x    [expr {[lindex $guard 2] - $xc + 0.6}]
set far_x     [expr {$near_x + 0.9}]
set drop      [expr {([lindex $link(g1b) 0] + [lindex $link(g1b) 1]) / 2}]
foreach sign {-1 1} nets {{g1 g1b} {g1b g1}} {
    foreach net $nets offset [list $near_x $far_x] y $gate_taps {
        set x [expr {$xc + $sign * $offset}]
        rect m1 [expr {$xc + $sign * ([lindex $diffusion(M1) 2] - $xc + 0.455)}] [expr {$y - 0.4}] \
                [expr {$x + $sign * 0.3}] [expr {$y + 0.4}]
        via via1 $x $y 0.5 0.5
        if {$net eq "g1"} {
            rect m2 [expr {$x - 0.3}] [lindex $link(g1) 0] [expr {$x + 0.3}] [expr {$y + 0.3}]
        } else {
            via via1 $x $drop 0.4 0.4
            rect m2 [expr {$x - 0.3}] $drop [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# links
set switch_x [expr {$xc + $far_x + 1.8}]
set riser_x  [expr {$xc + $far_x + 1.0}]
rect m2 [expr {$xc - $near_x - 0.3}] [lindex $link(g1) 0] $switch_x [lindex $link(g1) 1]
rect m1 [expr {$xc - $far_x - 0.3}] [lindex $link(g1b) 0] [expr {$riser_x + 0.3}] [lindex $link(g1b) 1]
rect m1 [expr {$xc - $far_x - 0.3}] 0.0 [expr {$xc - $far_x + 0.3}] [lindex $link(g1b) 0]

# replica lines
set turn [expr {[lindex $diffusion(M1) 1] - 1.9}]
foreach x [list [expr {$xc - $rep_line}] $xc [expr {$xc + $rep_line}]] {
    rect via3 [expr {$x - 0.16}] [expr {$turn + 0.1}] [expr {$x + 0.16}] [expr {$turn + 0.42}]
    rect m4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$turn + 0.52}]
}

# ----------------------------------------------------------------------------
# Gate stoppers, capacitors and vss rails
# ----------------------------------------------------------------------------
# Each side holds half of every stopper and capacitor, so g_k crosses the
# stack on m4 and the gate rails of M_k take gate_k from both ends. A
# stopper's inner heads are gate_k and its outer heads g_k. The capacitors'
# bottom plates run into the vss rails, which rise from the vss bus.

# The far g1 lines end below M2, so the stoppers only clear the near ones.
set stopper_x [expr {max($column, $near_x + 0.3) + $side_gap + $head_outer + 0.06}]
set zone [expr {$stopper_x + $head_outer + 1.66}]
set widest [expr {max($cap_side(C2), $cap_side(C3), $cap_side(C4))}]
set rail_x [expr {$zone + $widest + 1.86}]

set limit $cell_top
foreach device {M4 M3 M2} cap {C4 C3 C2} {
    set side $cap_side($cap)
    set units [expr {$cap_units($cap) / 2}]
    set height [expr {$units * ($side + 0.4) + ($units - 1) * 1.5}]
    set cap_top [expr {min($ymid($device) + $height / 2, $limit)}]
    set limit [expr {$cap_top - $height - 2.0}]
    if {$limit < $bus_height} {
        error "$cap: no room for $units units of $side um beside the stack"
    }
    set origin [expr {$rail_x + 0.1 - $side / 2 - 0.93}]
    set bar [expr {$origin - $side / 2 - 0.9}]
    set y1 [expr {$cap_top - $side / 2 - 0.2}]
    set y2 [expr {$cap_top - $height + $side / 2 + 0.2}]
    set low [expr {min($y2 - $side / 2 - 0.3, $ymid($device) - 0.6)}]
    set high [expr {max($y1 + $side / 2 + 0.3, $ymid($device) + 0.6)}]
    foreach sign {-1 1} {
        set orient [expr {$sign < 0 ? "h" : ""}]
        # capacitor units
        for {set u 0} {$u < $units} {incr u} {
            place pa_stack_[string tolower $cap] [expr {$xc + $sign * $origin}] [expr {$y1 - $u * ($side + 1.9)}] $orient
        }
        rect m4 [expr {$xc + $sign * ($bar - 0.6)}] $low [expr {$xc + $sign * ($bar + 0.6)}] $high

        # stoppers
        set x [expr {$xc + $sign * $stopper_x}]
        place pa_stack_stopper $x $ymid($device) 90
        rect m1 [expr {$x - $sign * $head_outer}] [expr {$ymid($device) - $stopper_half}] \
                [expr {$x - $sign * $head_inner}] [expr {$ymid($device) + $stopper_half}]
        rect m1 [expr {$x + $sign * $head_outer}] [expr {$ymid($device) - $stopper_half}] \
                [expr {$x + $sign * $head_inner}] [expr {$ymid($device) + $stopper_half}]
        rect m1 [expr {$xc + $sign * ([lindex $diffusion($device) 2] - $xc + 0.455)}] [expr {$ymid($device) - 0.5}] \
                [expr {$x - $sign * ($head_inner + $head_outer) / 2}] [expr {$ymid($device) + 0.5}]
        set out [expr {$x + $sign * ($head_inner + $head_outer) / 2}]
        lift $out $ymid($device)
        via via3 $out $ymid($device) 0.6 0.6
    }
    rect m4 [expr {$xc - $bar}] [expr {$ymid($device) - 0.6}] [expr {$xc + $bar}] [expr {$ymid($device) + 0.6}]
}

# vss rails and bus
foreach sign {-1 1} {
    rect m3 [expr {$xc + $sign * $rail_x}] 0.0 [expr {$xc + $sign * ($rail_x + $rail_width)}] $cell_top
}
rect m3 [expr {$xc - $rail_x - $rail_width}] 0.0 [expr {$xc + $rail_x + $rail_width}] $bus_height

# ----------------------------------------------------------------------------
# Setting switches
# ----------------------------------------------------------------------------
# Right of the g1 lines and below C2: MSN, MSH and MIN on the substrate in the
# lower row, partly under the vss bus, and MSP and MIP in an n-well above.
# The lower strap of MSN takes g1 from its link and the upper strap of MSP
# takes it from the far line; g1b rises from its link to the facing straps
# between them. The gates run on m1 rails to the right of the devices, MIN
# and MIP stand one above the other with their gates joined on m1, and high
# reaches their gates on m2 between the rows from the right only. The rails
# of MSN and MSP carry msn_gate and msp_gate from the gate feeds above, and
# MSH's rail high_n from the inverter. A p-tap strip and column hold the
# substrate at vss, and an n-tap column under the vdd rail holds the well.
# high and vdd drop on m2 to the bottom edge under the vss bus, as g1 does.

# rows
set row_height           [expr {2 * max($half(MSN), $half(MSH))}]
set yc(MSN)              [expr {$switch_floor + $row_height / 2}]
set yc(MSH)              $yc(MSN)
set lower_top            [expr {$switch_floor + $row_height}]
set yc(MIN)              [expr {$lower_top - $half(MIN)}]
set middle_track         [list [expr {$lower_top + 0.7}] [expr {$lower_top + 1.2}]]
set upper_base           [expr {$lower_top + $switch_gap}]
set yc(MSP)              [expr {$upper_base + $half(MSP)}]
set yc(MIP)              [expr {$upper_base + $half(MIP)}]
set well_top             [expr {$upper_base + 2 * max($half(MSP), $half(MIP)) + 0.9}]

# columns
set left_column(MSN)     $switch_x
set right_column(MSN)    [expr {$left_column(MSN) + $nf(MSN) * $pitch}]
set left_column(MSH)     [expr {$right_column(MSN) + 1.2}]
set right_column(MSH)    [expr {$left_column(MSH) + $nf(MSH) * $pitch}]
set left_column(MSP)     [expr {max($left_column(MSN), $right_column(MSH) - $nf(MSP) * $pitch)}]
set right_column(MSP)    [expr {$left_column(MSP) + $nf(MSP) * $pitch}]
set gate_rail(MSN)       [expr {$right_column(MSN) + 0.35}]
set gate_rail(MSP)       [expr {max($right_column(MSH), $right_column(MSP)) + 0.35}]
set gate_rail(MSH)       $gate_rail(MSP)
set inverter_x           [expr {$gate_rail(MSP) + 1.4}]
set msn_riser            [expr {$gate_rail(MSP) + 0.25}]
set high_n_riser         [expr {$inverter_x - 0.465}]
set tap_x                [expr {$inverter_x + 1.07}]
set high_x               [expr {$tap_x + 1.0}]
set vdd_x                [expr {$tap_x + 2.0}]
if {$vdd_x + 0.3 > $xc + $rail_x - 1.0 || $well_top > $ymid(M2) - $stopper_half - 1.0} {
    error "switches: no room below M2's stoppers and inside the vss rail"
}

# devices
foreach device {MSN MSH MSP} {
    switch_device $device $left_column($device) $yc($device) [expr {$gate_rail($device) + 0.5}]
}
place pa_stack_min $inverter_x $yc(MIN)
place pa_stack_mip $inverter_x $yc(MIP)

# gate rails, msn_gate and high
rect m1 $gate_rail(MSN) [expr {$yc(MSN) - $half(MSN) - 0.5}] [expr {$gate_rail(MSN) + 0.5}] \
        [lindex $middle_track 1]
rect m1 $gate_rail(MSH) [expr {$yc(MSH) - $half(MSH) - 0.5}] [expr {$gate_rail(MSH) + 0.5}] \
        [expr {$yc(MSH) + $half(MSH) + 0.5}]
net_label msn_gate m1 [expr {$gate_rail(MSN) + 0.25}] [expr {$yc(MSN) - $half(MSN)}]
set y [expr {([lindex $middle_track 0] + [lindex $middle_track 1]) / 2}]
via via1 [expr {$gate_rail(MSN) + 0.25}] $y 0.4 0.4
rect m2 $gate_rail(MSN) [lindex $middle_track 0] [expr {$msn_riser + 0.2}] [lindex $middle_track 1]
via via1 $inverter_x $y 0.26 0.4
rect m1 [expr {$inverter_x - 0.145}] [expr {$lower_top + 0.16}] \
        [expr {$inverter_x + 0.145}] [expr {$upper_base - 0.205}]
rect m2 [expr {$inverter_x - 0.13}] [lindex $middle_track 0] [expr {$high_x + 0.3}] [lindex $middle_track 1]

# g1 to MSP, g1b to MSN, MSH and MSP
rect m2 [expr {$xc + $far_x - 0.3}] [expr {$yc(MSP) + 0.1}] \
        [expr {$left_column(MSP) + $pitch}] [expr {$yc(MSP) + $half(MSP)}]
rect m1 [expr {$riser_x - 0.3}] [lindex $link(g1b) 0] [expr {$riser_x + 0.3}] [expr {$yc(MSN) + 0.85}]
via via1 $riser_x [expr {$yc(MSN) + 0.6}] 0.4 0.4
rect m2 [expr {$riser_x - 0.3}] [expr {$yc(MSN) + 0.1}] [expr {$riser_x + 0.3}] [expr {$yc(MSP) - 0.1}]
rect m2 [expr {$riser_x - 0.3}] [expr {$yc(MSN) + 0.1}] \
        [expr {$left_column(MSN) + $pitch}] [expr {$yc(MSN) + $half(MSN)}]
rect m2 [expr {$riser_x - 0.3}] [expr {$yc(MSP) - $half(MSP)}] $left_column(MSP) [expr {$yc(MSP) - 0.1}]
rect m2 [expr {$left_column(MSN) + $pitch}] [expr {$yc(MSN) + 0.1}] [expr {$left_column(MSH) + $pitch}] \
        [expr {$yc(MSN) + min($half(MSN), $half(MSH))}]


# MSH to the vss bus
area $left_column(MSH) [expr {$yc(MSH) - $half(MSH) + 0.1}] \
     $right_column(MSH) [expr {min($yc(MSH) - 0.1, $bus_height) - 0.2}]
sky130::via2_draw

# inverter outputs and supplies
foreach device {MIN MIP} from [list $gate_rail(MSH) [expr {$high_n_riser - 0.17}]] {
    set y $yc($device)
    set stub [expr {min(0.3, $half($device))}]
    rect m1 $from [expr {$y - $stub}] [expr {$inverter_x - 0.22}] [expr {$y + $stub}]
    rect m1 [expr {$inverter_x + 0.22}] [expr {$y - $stub}] [expr {$tap_x + 0.3}] [expr {$y + $stub}]
    via via1 $high_n_riser $y 0.26 0.26
}
via mcon $tap_x $yc(MIN) 0.17 [expr {2 * min(0.3, $half(MIN)) - 0.12}]

# The inverter's outer gate pads are left alone, and on their own they fall
# short of m1's minimum area, so they are lengthened outwards.
foreach {device sign gap} {MIN -1 0.16 MIP 1 0.205} {
    set y [expr {$yc($device) + $sign * $half($device)}]
    rect m1 [expr {$inverter_x - 0.145}] [expr {$y + $sign * $gap}] \
            [expr {$inverter_x + 0.145}] [expr {$y + $sign * 0.55}]
}

# p-taps
tap_strip psd psc [list [expr {$left_column(MSN) - 0.3}] 0.2 [expr {$tap_x + 0.205}] 0.61]
tap_strip psd psc [list [expr {$tap_x - 0.205}] 0.2 [expr {$tap_x + 0.205}] $lower_top]
for {set x [expr {$left_column(MSN) + 0.5}]} {$x < $tap_x} {set x [expr {$x + 3.0}]} {
    lift $x 0.405 li
}

# n-well, n-tap and vdd rail
set well_tap [list [expr {$tap_x - 0.205}] [expr {$upper_base - 0.4}] \
                   [expr {$tap_x + 0.205}] [expr {$well_top - 0.4}]]
rect nwell [expr {$left_column(MSP) - 0.745}] [expr {$lower_top + 0.9}] [expr {$tap_x + 0.605}] $well_top
tap_strip nsd nsc $well_tap
rect m1 [expr {$tap_x - 0.3}] [lindex $well_tap 1] [expr {$tap_x + 0.3}] [lindex $well_tap 3]
via mcon $tap_x [expr {([lindex $well_tap 1] + [lindex $well_tap 3]) / 2}] 0.17 \
    [expr {[lindex $well_tap 3] - [lindex $well_tap 1] - 0.4}]
set y [expr {[lindex $well_tap 3] - 0.6}]
rect m1 $tap_x [expr {$y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$y + 0.3}]
via via1 $vdd_x $y 0.4 0.4
rect m2 [expr {$vdd_x - 0.3}] 0.0 [expr {$vdd_x + 0.3}] [expr {$y + 0.25}]

# ----------------------------------------------------------------------------
# Gate feeds
# ----------------------------------------------------------------------------
# RGP and RGN stand side by side above the switches, under C2's lower plates,
# with RGP's gate end over the msp_gate rail. Each is a row of segments
# joined head to head at alternate ends, so both of its ends lie at the
# bottom. high_n and high come in on m2 through a channel under the heads,
# and msn_gate rises on m2 over the msp_gate rail and crosses RGP's heads.

# Pitch and heads are the generator's: its m1 heads reach 2.05 um beyond a
# body and its implant 2.28 um, so the bodies start 2.78 um above the n-well
# to keep the implant off it.
set feed_pitch           0.83
set feed_bottom          [expr {$well_top + 0.5 + 2.28}]
set feed_top             [expr {$feed_bottom + $feed_segment}]
set head(bottom)         [list [expr {$feed_bottom - 2.05}] [expr {$feed_bottom + 0.055}]]
set head(top)            [list [expr {$feed_top - 0.055}] [expr {$feed_top + 2.05}]]
set channel              [list [expr {$well_top - 0.1}] [expr {$well_top + 0.3}]]
for {set k 0} {$k < 2 * $feed_segments} {incr k} {
    set feed_column($k)  [expr {$msn_riser + $k * $feed_pitch}]
}
set last                 [expr {2 * $feed_segments - 1}]
if {$feed_column($last) + 1.0 > $xc + $rail_x + $rail_width || $feed_top + 2.28 > $cell_top - 1.0} {
    error "RGN and RGP: no room for $feed_segments segments of $feed_segment um above the switches"
}

# segments and joins, numbered from the driven end as in the schematic
foreach first [list 0 $feed_segments] device {msp msn} {
    place pa_stack_feed [expr {$feed_column($first) + ($feed_segments - 1) * $feed_pitch / 2}] \
        [expr {$feed_bottom + $feed_segment / 2}]
    for {set s 0} {$s < $feed_segments - 1} {incr s} {
        set k [expr {$first + $s}]
        lassign $head([expr {$s % 2 ? "bottom" : "top"}]) y1 y2
        rect m1 [expr {$feed_column($k) - 0.125}] $y1 [expr {$feed_column([expr {$k + 1}]) + 0.125}] $y2
        net_label ${device}_feed[expr {$feed_segments - 1 - $s}] m1 \
            [expr {$feed_column($k) + $feed_pitch / 2}] [expr {($y1 + $y2) / 2}]
    }
}

# msp_gate rail into RGP's gate end
rect m1 $gate_rail(MSP) [expr {$yc(MSP) - $half(MSP) - 0.5}] [expr {$gate_rail(MSP) + 0.5}] \
        [expr {$feed_bottom - 1.0}]
net_label msp_gate m1 $msn_riser [lindex $channel 1]

# high_n and high to the driven ends
set y [expr {([lindex $channel 0] + [lindex $channel 1]) / 2}]
foreach k [list [expr {$feed_segments - 1}] $last] {
    rect m1 [expr {$feed_column($k) - 0.2}] [lindex $channel 0] [expr {$feed_column($k) + 0.2}] \
            [expr {[lindex $head(bottom) 0] + 0.5}]
    via via1 $feed_column($k) $y 0.26 0.26
}
rect m2 [expr {$high_n_riser - 0.13}] [expr {$yc(MIN) - 0.13}] [expr {$high_n_riser + 0.13}] [lindex $channel 1]
rect m2 [expr {$high_n_riser - 0.13}] [lindex $channel 0] \
        [expr {$feed_column([expr {$feed_segments - 1}]) + 0.2}] [lindex $channel 1]
rect m2 [expr {$high_x - 0.3}] 0.0 [expr {$high_x + 0.3}] [lindex $channel 1]
rect m2 [expr {$high_x - 0.3}] [lindex $channel 0] [expr {$feed_column($last) + 0.2}] [lindex $channel 1]

# msn_gate to RGN's gate end
set x $feed_column($feed_segments)
set y [expr {$feed_bottom - 0.45}]
rect m2 [expr {$msn_riser - 0.2}] [lindex $middle_track 0] [expr {$msn_riser + 0.2}] [expr {$y + 0.2}]
rect m2 [expr {$msn_riser - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
via via1 $x $y 0.26 0.26

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label rf_drain m3 1  $xc [expr {[lindex $bus(rf_drain) 1] - 1.0}]
port_label d3       m3 2  $xc [expr {[lindex $bus(d3) 0] + 0.5}]
port_label d2       m3 3  $xc [expr {[lindex $bus(d2) 0] + 0.5}]
port_label d1       m3 4  $xc [expr {[lindex $bus(d1) 0] + 0.5}]
port_label g1       m2 5  $xc 1.6
port_label g2       m4 6  $xc $ymid(M2)
port_label g3       m4 7  $xc $ymid(M3)
port_label g4       m4 8  $xc $ymid(M4)
port_label rep_d    m4 9  $xc 0.5
port_label rep_g    m4 10 [expr {$xc + $rep_line}] 0.5
port_label vss      m3 11 [expr {$xc + 3.0}] 2.0
port_label dnw2     m1 12 {*}$tie(dnw2)
port_label dnw3     m1 13 {*}$tie(dnw3)
port_label dnw4     m1 14 {*}$tie(dnw4)
port_label high     m2 15 $high_x 1.6
port_label vdd      m2 16 $vdd_x 1.6
port_label g1b      m1 17 [expr {$xc - $far_x}] 0.5

gds write pa_stack
quit -noprompt
