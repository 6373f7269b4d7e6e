# ----------------------------------------------------------------------------
# pa_trim_dac.tcl  Magic layout of the 4-bit trim DAC
# ----------------------------------------------------------------------------
# Coordinates are in um. Metal2 runs across and metal3 runs up.

drc off
units internal
snap internal
load pa_trim_dac
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via1 {x y {height 0.26}} {
    set half [expr {$height / 2.0}]
    rect m1 [expr {$x - 0.16}] [expr {$y - $half - 0.03}] [expr {$x + 0.16}] [expr {$y + $half + 0.03}]
    rect m2 [expr {$x - 0.16}] [expr {$y - $half - 0.03}] [expr {$x + 0.16}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# substrate (p) and well (n) taps
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc htap {kind x1 x2 y} {
    tap $kind $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# metal2 track through a set of x positions
proc track {y xs {width 0.3}} {
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $width
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The generators draw at the origin, so each size becomes a subcell that is
# placed by the bottom of its diffusion. A device with gate contacts on one
# side only comes out off centre by the shift below, and below L 0.26 the
# generator puts the contacts of alternate fingers at top and bottom.

proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {
        return 0.48
    }
    return [expr {$l + 0.29}]
}

proc stripe {xc l nf k} {
    expr {$xc + ($k - $nf / 2.0) * [pitch $l $nf]}
}

proc gate {xc l nf i} {
    expr {$xc + ($i - ($nf - 1) / 2.0) * [pitch $l $nf]}
}

proc mos {kind xc bottom w l nf topc botc} {
    if {$nf > 1 && $l < 0.26} {
        set topc 1
        set botc 1
    }
    set cell [string map {. p} [format "dac_%s_w%g_l%g_n%d_%d%d" $kind $w $l $nf $topc $botc]]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        set parameters [sky130::sky130_fd_pr__${kind}_defaults]
        foreach {key value} [list w $w l $l nf $nf guard 0 topc $topc botc $botc] {
            dict set parameters $key $value
        }
        sky130::sky130_fd_pr__${kind}_draw $parameters
        load pa_trim_dac
    }
    set shift [expr {[string match p* $kind] ? 0.18 : 0.155}]
    set yc [expr {$bottom + $w / 2.0 + $shift * ($topc - $botc)}]
    box values [um $xc] [um $yc] [um $xc] [um $yc]
    getcell $cell child 0 0
}

# metal1 from a contact stripe to a given height
proc stripe_to {x bottom top y} {
    if {$y < $bottom} {
        vwire m1 $x $y $bottom
    } elseif {$y > $top} {
        vwire m1 $x $top $y
    }
}

# Contact stripes of a device, in the order of nets: the tap net's down or up
# to tap_y, every other net to its track with a via, its x kept in reach
proc stripes_to_tracks {xc l nf bottom top nets tap_net tap_y tracks reach_name} {
    upvar $reach_name reach
    set k 0
    foreach net $nets {
        set x [stripe $xc $l $nf $k]
        if {$net eq $tap_net} {
            stripe_to $x $bottom $top $tap_y
        } else {
            set y_track [dict get $tracks $net]
            stripe_to $x $bottom $top $y_track
            via1 $x $y_track
            dict lappend reach $net $x
        }
        incr k
    }
}

# y range of the gate contact pads above or below a diffusion
proc pad_y {kind bottom w side} {
    set extra [expr {[string match p* $kind] ? 0.045 : 0.0}]
    if {$side eq "top"} {
        return [list [expr {$bottom + $w + 0.16 + $extra}] [expr {$bottom + $w + 0.39 + $extra}]]
    }
    return [list [expr {$bottom - 0.39 - $extra}] [expr {$bottom - 0.16 - $extra}]]
}

proc middle {range} {
    expr {([lindex $range 0] + [lindex $range 1]) / 2.0}
}

proc pad_half {l} {
    expr {max($l / 2.0 - 0.02, 0.145)}
}

# gate strap over the pads of fingers first to last
proc gate_strap {xc l nf first last pads} {
    set half [pad_half $l]
    rect m1 [expr {[gate $xc $l $nf $first] - $half}] [lindex $pads 0] \
        [expr {[gate $xc $l $nf $last] + $half}] [lindex $pads 1]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set x_nbias   -38.5
set x_nref    -37.5
set x_pdb     -36.5
set x_pd      -35.5
set x_iref    -34.5
set x_vdd     -33.5
set x_idac     34.6
set x_pmirror  38.8
set x_ports    38.0
set vertical [dict create nbias $x_nbias nref_top $x_nref pdb $x_pdb pd $x_pd iref $x_iref]

set frame      42.5
set row_pitch  5.8
set top_tap    2.2
set switch_tap 11.6

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# A half unit is two fingers around one drain. F marks the 17 fixed units
# (MU00 to MU16), and 0 to 3 the 1, 2, 4 and 8 units of trim0 to trim3. The
# map is point symmetric, so every group has its centroid at the array
# centre. The two outer fingers at each end of a row are the dummies.

set unit_l  2.0
set unit_nf 36
set unit_map {
    {F 3 F 2 F 3 F F 3 F 2 1 F 3 F F}
    {F 3 F 1 F 2 F 0 3 F F 2 F 3 F 3}
    {3 F 3 F 2 F F 3 0 F 2 F 1 F 3 F}
    {F F 3 F 1 2 F 3 F F 3 F 2 F 3 F}
}
set track_index {F 0 3 1 2 2 1 3 0 4}

# group spines run up to their cascodes
set cascode_nf   {F 17 3 8 2 4 1 2 0 1}
set cascode_left {F 1.5 3 17.22 2 25.83 1 31.28 0 35.15}
foreach group {F 3 2 1 0} {
    dict set spine $group [expr {[dict get $cascode_left $group] - 0.7}]
}
set cascode_bottom 3.0
set switch_bottom  6.3

for {set row 0} {$row < 4} {incr row} {
    set y [expr {-$row * $row_pitch}]
    set tap_y [expr {$y - 3.75}]
    mos nfet_01v8 0 $y 1 $unit_l $unit_nf 1 0
    htap p -$frame $frame $tap_y

    # unit gates to nbias, dummy gates to vss
    set pads [pad_y nfet $y 1 top]
    gate_strap 0 $unit_l $unit_nf 2 33 $pads
    set x [gate 0 $unit_l $unit_nf 2]
    via1 $x [middle $pads]
    hwire m2 [middle $pads] $x $x_nbias
    via2 $x_nbias [middle $pads]
    foreach {k finger} {0 1 36 34} {
        set x [stripe 0 $unit_l $unit_nf $k]
        set g [gate 0 $unit_l $unit_nf $finger]
        rect m1 [expr {min($x - 0.115, $g)}] [expr {$y + 0.9}] [expr {max($x + 0.115, $g)}] [lindex $pads 1]
    }

    # sources down to the tap
    for {set k 0} {$k <= $unit_nf} {incr k 2} {
        stripe_to [stripe 0 $unit_l $unit_nf $k] $y [expr {$y + 1}] $tap_y
    }
    stripe_to [stripe 0 $unit_l $unit_nf 1] $y [expr {$y + 1}] $tap_y
    stripe_to [stripe 0 $unit_l $unit_nf 35] $y [expr {$y + 1}] $tap_y

    # drains down to one track per group
    set reach [dict create]
    set column 0
    foreach group [lindex $unit_map $row] {
        set x [stripe 0 $unit_l $unit_nf [expr {2 * $column + 3}]]
        set y_track [expr {$y - 0.65 - 0.6 * [dict get $track_index $group]}]
        stripe_to $x $y [expr {$y + 1}] $y_track
        via1 $x $y_track
        dict lappend reach $group $x
        incr column
    }
    dict for {group xs} $reach {
        set y_track [expr {$y - 0.65 - 0.6 * [dict get $track_index $group]}]
        track $y_track [concat $xs [dict get $spine $group]]
        via2 [dict get $spine $group] $y_track
        dict lappend spine_low $group $y_track
    }
}
htap p -$frame $frame $top_tap

foreach group {F 3 2 1 0} {
    set low [tcl::mathfunc::min {*}[dict get $spine_low $group]]
    vwire m3 [dict get $spine $group] $low [expr {$cascode_bottom + 0.55}] 0.4
}

# ----------------------------------------------------------------------------
# Reference row
# ----------------------------------------------------------------------------

set row3_tap   [expr {-3 * $row_pitch - 3.75}]
set ref_top    -24.8
set ref_tracks {nbias -21.8 nref_top -22.4 nref_mid -23.0 pdb -23.6 iref -24.2}
set gate_tracks {nbias -29.8 nref_top -30.4 pd -31.0 pdb -31.6}
set bottom_tap -32.6

# name kind x w l nf gate {stripe nets}
set ref_devices {
    MNR  nfet_01v8 -27.0  1   2    5 nbias    {vss nref_mid vss nref_mid vss nref_mid}
    MNRC nfet_01v8 -18.5  2.5 0.5  1 nref_top {nbias nref_mid}
    MNCB nfet_01v8 -16.0  0.5 0.15 1 pd       {nbias vss}
    MNCA nfet_01v8 -13.5  0.5 0.15 1 pd       {nref_top vss}
    MNP  nfet_01v8 -10.5  4   0.5  1 pdb      {iref nref_top}
    MNI  nfet_01v8  -7.5  0.5 0.15 1 pd       {pdb vss}
}

set reach [dict create]
set gate_reach [dict create]
foreach {name kind xc w l nf gate_net nets} $ref_devices {
    set bottom [expr {$ref_top - $w}]
    mos $kind $xc $bottom $w $l $nf 0 1
    stripes_to_tracks $xc $l $nf $bottom $ref_top $nets vss $row3_tap $ref_tracks reach
    set pads [pad_y $kind $bottom $w bottom]
    gate_strap $xc $l $nf 0 [expr {$nf - 1}] $pads
    set y_track [dict get $gate_tracks $gate_net]
    vwire m1 $xc [lindex $pads 0] $y_track
    via1 $xc $y_track
    dict lappend gate_reach $gate_net $xc
}

# RN turned along the row
set rn_x 15.0
set rn_y -26.0
load dac_res_high_po
set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set parameters l 30
dict set parameters guard 0
sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
load pa_trim_dac
box values [um $rn_x] [um $rn_y] [um $rn_x] [um $rn_y]
getcell dac_res_high_po 90 child 0 0
foreach {net x} [list nbias [expr {$rn_x - 16.0}] nref_top [expr {$rn_x + 16.0}]] {
    set y_track [dict get $ref_tracks $net]
    vwire m1 $x $rn_y $y_track 0.25
    via1 $x $y_track
    dict lappend reach $net $x
}

dict for {net xs} $reach {
    set y_track [dict get $ref_tracks $net]
    if {[dict exists $vertical $net]} {
        lappend xs [dict get $vertical $net]
        via2 [dict get $vertical $net] $y_track
    }
    track $y_track $xs
}
dict for {net xs} $gate_reach {
    set y_track [dict get $gate_tracks $net]
    lappend xs [dict get $vertical $net]
    via2 [dict get $vertical $net] $y_track
    track $y_track $xs
}
htap p -$frame $frame $bottom_tap

# substrate frame
tap p -$frame [expr {$bottom_tap - 0.3}] [expr {0.6 - $frame}] [expr {$top_tap + 0.3}]
tap p [expr {$frame - 0.6}] [expr {$bottom_tap - 0.3}] $frame [expr {$switch_tap + 0.3}]

# ----------------------------------------------------------------------------
# Cascodes and switches
# ----------------------------------------------------------------------------

set cascode_pads [pad_y nfet $cascode_bottom 2 top]
set nref_line    [middle $cascode_pads]
set pmirror_line [expr {$switch_bottom + 0.75}]
set gate_channel [expr {$switch_bottom + 2.0}]
set switch_gate  {F {0 pdb} 3 {1 trim3} 2 {2 trim2} 1 {3 trim1} 0 {4 trim0}}
set pmirror_reach {}

foreach group {F 3 2 1 0} {
    set nf [dict get $cascode_nf $group]
    set left [dict get $cascode_left $group]
    set xc [expr {$left + 0.145 + $nf * 0.79 / 2.0}]
    set casc_x [expr {$left + 0.29 + $nf * 0.79 + 0.7}]

    # cascode, W 2 per unit, L 0.5
    mos nfet_01v8 $xc $cascode_bottom 2 0.5 $nf 1 0
    set source_line [expr {$cascode_bottom + 0.55}]
    set drain_line [expr {$cascode_bottom + 1.45}]
    set sources [list [dict get $spine $group]]
    set drains [list $casc_x]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [stripe $xc 0.5 $nf $k]
        if {$k % 2 == 0} {
            via1 $x $drain_line
            lappend drains $x
        } else {
            via1 $x $source_line
            lappend sources $x
        }
    }
    track $source_line $sources
    via2 [dict get $spine $group] $source_line
    track $drain_line $drains
    via2 $casc_x $drain_line

    # switch, W 1 per unit, L 0.15
    mos nfet_01v8 $xc $switch_bottom 1 0.15 $nf 1 [expr {$nf > 1}]
    set casc_line [expr {$switch_bottom + 0.25}]
    set sources [list $casc_x]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [stripe $xc 0.15 $nf $k]
        if {$k % 2 == 0} {
            via1 $x $pmirror_line
            lappend pmirror_reach $x
        } else {
            via1 $x $casc_line
            lappend sources $x
        }
    }
    track $casc_line $sources
    via2 $casc_x $casc_line
    vwire m3 $casc_x $drain_line $casc_line 0.4

    # switch gate, pads joined at the right
    set top [pad_y nfet $switch_bottom 1 top]
    set bottom [pad_y nfet $switch_bottom 1 bottom]
    set join_x [expr {[stripe $xc 0.15 $nf $nf] + 0.6}]
    set first [expr {[gate $xc 0.15 $nf 0] - 0.145}]
    rect m1 $first [lindex $top 0] [expr {$join_x + 0.115}] [lindex $top 1]
    if {$nf > 1} {
        rect m1 $first [lindex $bottom 0] [expr {$join_x + 0.115}] [lindex $bottom 1]
        set low [lindex $bottom 0]
    } else {
        set low [lindex $top 0]
    }
    lassign [dict get $switch_gate $group] index net
    set y_track [expr {$gate_channel + 0.6 * $index}]
    vwire m1 $join_x $low $y_track
    via1 $join_x $y_track
    if {$net eq "pdb"} {
        set pdb_switch $join_x
    } else {
        hwire m2 $y_track $join_x $x_ports
        port_label $net m2 [expr {$x_ports - 0.6}] [expr {$y_track - 0.15}] \
            [expr {$x_ports + 0.15}] [expr {$y_track + 0.15}]
    }
}

# nref_top across the cascode gates
set first [gate [expr {[dict get $cascode_left F] + 0.145 + 17 * 0.79 / 2.0}] 0.5 17 0]
set last [gate [expr {[dict get $cascode_left 0] + 0.145 + 0.79 / 2.0}] 0.5 1 0]
rect m1 [expr {$first - 0.23}] [lindex $cascode_pads 0] [expr {$last + 0.23}] [lindex $cascode_pads 1]
via1 $first $nref_line
set nref_reach [list $first $x_nref]

htap p -1.8 $frame $switch_tap

# ----------------------------------------------------------------------------
# Small PMOS: MPP, MPI and MPU
# ----------------------------------------------------------------------------

set band_tap    3.9
set band_bottom 6.5
set band_tracks [list iref [expr {$nref_line - 0.6}] nref_top $nref_line \
    pdb [expr {$nref_line + 0.6}] pmirror $pmirror_line]
set pd_line     8.9

rect nwell -38.6 3.2 -2.5 16.0
htap n -38.1 -3.0 $band_tap
via1 $x_vdd $band_tap
via2 $x_vdd $band_tap

# name kind x w l gate {stripe nets}
set band_devices {
    MPP pfet_01v8_lvt -30.0 8 1    pd  {iref nref_top}
    MPI pfet_01v8     -20.0 1 0.15 pd  {vdd pdb}
    MPU pfet_01v8     -10.0 1 0.15 pdb {vdd pmirror}
}
set reach [dict create iref $x_iref nref_top $nref_reach pdb $x_pdb \
    pmirror [concat $pmirror_reach $x_pmirror]]
set pd_reach [list $x_pd]
foreach {name kind xc w l gate_net nets} $band_devices {
    mos $kind $xc $band_bottom $w $l 1 1 0
    set top [expr {$band_bottom + $w}]
    stripes_to_tracks $xc $l 1 $band_bottom $top $nets vdd $band_tap $band_tracks reach
    set pad [middle [pad_y $kind $band_bottom $w top]]
    if {$name eq "MPP"} {
        via1 $xc $pad
        hwire m2 $pad $xc $x_pd
        via2 $x_pd $pad
        set pd_top $pad
    } else {
        set y_track [expr {$gate_net eq "pd" ? $pd_line : $gate_channel}]
        vwire m1 $xc $pad $y_track
        via1 $xc $y_track
        if {$gate_net eq "pd"} {
            lappend pd_reach $xc
        }
    }
}
dict for {net xs} $reach {
    track [dict get $band_tracks $net] $xs
}
foreach net {iref nref_top pdb} {
    via2 [dict get $vertical $net] [dict get $band_tracks $net]
}
track $pd_line $pd_reach
via2 $x_pd $pd_line
track $gate_channel [list $x_pdb $pdb_switch]
via2 $x_pdb $gate_channel
via2 $x_pmirror $pmirror_line

# ----------------------------------------------------------------------------
# PMOS output mirror
# ----------------------------------------------------------------------------
# MPD and MPO alternate by half device in a checkerboard. MPD's drains
# reach up into the gate strap, which makes the diode connection.

set mirror_l     6.0
set mirror_nf    12
set mirror_pitch 12.0
set mirror_base  16.6

for {set row 0} {$row < 4} {incr row} {
    set y [expr {$mirror_base + $row * $mirror_pitch}]
    set tap_y [expr {$y - 0.85}]
    mos pfet_01v8_lvt 0 $y 10 $mirror_l $mirror_nf 1 0
    htap n -38.1 38.1 $tap_y
    set pads [pad_y pfet $y 10 top]
    gate_strap 0 $mirror_l $mirror_nf 0 11 $pads

    set lines [dict create vdd [expr {$y + 8.0}] pmirror [expr {$y + 5.0}] idac [expr {$y + 2.0}]]
    set reach [dict create vdd $x_vdd pmirror $x_pmirror idac $x_idac]
    for {set k 0} {$k <= $mirror_nf} {incr k} {
        set x [stripe 0 $mirror_l $mirror_nf $k]
        if {$k % 2 == 0} {
            set net vdd
            vwire m1 $x $y $tap_y
        } elseif {(($k - 1) / 2 + $row) % 2 == 0} {
            set net pmirror
            vwire m1 $x [expr {$y + 9.0}] [lindex $pads 0]
        } else {
            set net idac
        }
        via1 $x [dict get $lines $net] 0.84
        dict lappend reach $net $x
    }
    dict for {net xs} $reach {
        track [dict get $lines $net] $xs 1.0
    }
    via2 $x_vdd [dict get $lines vdd]
    via2 $x_pmirror [dict get $lines pmirror]
    via2 $x_idac [dict get $lines idac]
}
set mirror_top [expr {$mirror_base + 3 * $mirror_pitch}]
rect nwell -38.6 12.9 38.6 [expr {$mirror_top + 11.0}]

# ----------------------------------------------------------------------------
# Verticals and ports
# ----------------------------------------------------------------------------

set bottom_edge [expr {$bottom_tap - 0.3}]
set top_edge    [expr {$mirror_top + 11.0}]

vwire m3 $x_nbias   [dict get $gate_tracks nbias] 1.3 0.4
vwire m3 $x_nref    [dict get $gate_tracks nref_top] $nref_line 0.4
vwire m3 $x_pdb     [dict get $gate_tracks pdb] $gate_channel 0.4
vwire m3 $x_pd      $bottom_edge $pd_top 0.4
vwire m3 $x_iref    $bottom_edge [dict get $band_tracks iref] 0.4
vwire m3 $x_vdd     $band_tap $top_edge 0.8
vwire m3 $x_idac    [expr {$mirror_base + 2.0}] $top_edge 0.8
vwire m3 $x_pmirror $pmirror_line [expr {$mirror_top + 5.0}] 0.4

port_label iref m3 [expr {$x_iref - 0.2}] $bottom_edge [expr {$x_iref + 0.2}] [expr {$bottom_edge + 1.0}]
port_label idac m3 [expr {$x_idac - 0.4}] [expr {$top_edge - 1.0}] [expr {$x_idac + 0.4}] $top_edge
port_label pd   m3 [expr {$x_pd - 0.2}] $bottom_edge [expr {$x_pd + 0.2}] [expr {$bottom_edge + 1.0}]
port_label vdd  m3 [expr {$x_vdd - 0.4}] [expr {$top_edge - 1.0}] [expr {$x_vdd + 0.4}] $top_edge
port_label vss  m1 -10.0 [expr {$bottom_tap - 0.2}] 10.0 [expr {$bottom_tap + 0.2}]

gds write pa_trim_dac
quit -noprompt
