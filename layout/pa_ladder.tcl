# ----------------------------------------------------------------------------
# pa_ladder.tcl  layout of the gate-bias ladder
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
# Every coordinate carries its um, because the PDK generators leave Magic's
# units changed after each call.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 at (x, y) up to metal3, the via2 placed 0.6 um above the via1
proc stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.6}]
    via2 $x [expr {$y + 0.6}]
    return [expr {$y + 0.6}]
}

proc vertical {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc pin {name layer x y {port 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} {
        port make
    }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The resistors form one row of columns at a 0.83 um pitch, and the devices a
# row below them. Between the rows a channel of metal2 tracks carries every
# net: metal1 drops come down from the resistor heads and metal3 drops come up
# from the devices, so no drop crosses another on its own layer. vss and vbat
# also run as rails under the device row.

set pitch      0.83
set device_row -34.0
set rail_vss   -35.5
set rail_vbat  -36.5

# channel tracks, top down, 1 um apart
set nets {vbat active_top active2 tap4 tap3 active3 tap2 foot active_foot hv_n hv_p enable pd pd_slow vdd}
set index 0
foreach net $nets {
    set track($net) [expr {-3.2 - $index}]
    incr index
}

# every drop onto a track widens that track's span
proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc drop1 {net x y} {
    global track
    vertical m1 $x $y $track($net) 0.25
    via1 $x $track($net)
    reach $net $x
}

proc drop3 {net x y} {
    global track
    vertical m3 $x $y $track($net)
    via2 $x $track($net)
    reach $net $x
}

proc rail {net x y} {
    global rail_$net
    set level [set rail_$net]
    vertical m1 $x $y $level 0.25
    via1 $x $level
}

# ----------------------------------------------------------------------------
# Cells drawn by the PDK generators
# ----------------------------------------------------------------------------
# A generator draws at the origin of the cell being edited, whatever the box,
# so each device gets a cell of its own and is placed as an instance.

load pa_ladder

proc resistor {cell length} {
    cellname create $cell
    load $cell
    set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set parameters l $length
    dict set parameters guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    load pa_ladder
}

proc transistor {cell kind width length {fingers 1}} {
    cellname create $cell
    load $cell
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf $fingers
    dict set parameters viagb 100
    sky130::sky130_fd_pr__${kind}_draw $parameters
    load pa_ladder
}

resistor pa_ladder_r4   8
resistor pa_ladder_r3   38.975
resistor pa_ladder_r2   50.06
resistor pa_ladder_r1   51.025
resistor pa_ladder_ra3  26.25
resistor pa_ladder_ra2  33.375
resistor pa_ladder_ra1  20.41
resistor pa_ladder_rls  50

transistor pa_ladder_mf   nfet_01v8      0.42 8
transistor pa_ladder_mp   nfet_01v8      1    0.15
transistor pa_ladder_mfa  nfet_01v8      12.6 8
transistor pa_ladder_ms3  pfet_g5v0d10v5 5    0.5
transistor pa_ladder_ms2p pfet_g5v0d10v5 10   0.5
transistor pa_ladder_ms2n nfet_g5v0d10v5 5    0.5
transistor pa_ladder_mst  pfet_g5v0d10v5 10   0.5 6
transistor pa_ladder_mhp  pfet_g5v0d10v5 2    0.5
transistor pa_ladder_mhn  nfet_g5v0d10v5 1    0.5
transistor pa_ladder_mls  nfet_g5v0d10v5 2    0.5
transistor pa_ladder_men  nfet_01v8      1    0.15
transistor pa_ladder_mep  pfet_01v8      2    0.15
transistor pa_ladder_cpd  nfet_01v8      4    4

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
# Each column's body starts at y = 0. Its heads reach 2.05 um beyond the body
# on metal1, and consecutive columns of one string are joined at alternate
# ends, so a string of an even count of columns ends on the side it starts.

proc column {cell index length} {
    global pitch height
    place $cell [expr {$index * $pitch}] [expr {$length / 2.0}]
    set height($index) $length
}

proc bridge {first side} {
    global pitch height
    set x1 [expr {$first * $pitch - 0.125}]
    set x2 [expr {($first + 1) * $pitch + 0.125}]
    if {$side eq "bottom"} {
        rect m1 $x1 -2.05 $x2 -1.75
    } else {
        set top [expr {$height($first) + 2.05}]
        rect m1 $x1 [expr {$top - 0.3}] $x2 $top
    }
}

# a string of columns from first to last, entered at the bottom
proc chain {cell length first last} {
    for {set index $first} {$index <= $last} {incr index} {
        column $cell $index $length
    }
    set side top
    for {set index $first} {$index < $last} {incr index} {
        bridge $index $side
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
}

# keeper: vbat at the top of R4, then R3, R2 and R1 of 20, 20 and 12 columns
column pa_ladder_r4 0 8
chain pa_ladder_r3 38.975  1 20
chain pa_ladder_r2 50.06  21 40
chain pa_ladder_r1 51.025 41 52
bridge 0  bottom
bridge 20 bottom
bridge 40 bottom

# active string, one column each
column pa_ladder_ra3 55 26.25
column pa_ladder_ra2 56 33.375
column pa_ladder_ra1 57 20.41
bridge 55 bottom

# level shifter pull-up, 20 columns from vbat to hv_n, then the pd filter
chain pa_ladder_rls 50 60 79
chain pa_ladder_rls 50 82 83

# drops from the bottom heads
drop1 tap4        [expr {0  * $pitch}] -2.0
drop1 tap3        [expr {20 * $pitch}] -2.0
drop1 tap2        [expr {40 * $pitch}] -2.0
drop1 foot        [expr {52 * $pitch}] -2.0
drop1 active3     [expr {55 * $pitch}] -2.0
drop1 active_foot [expr {57 * $pitch}] -2.0
drop1 vbat        [expr {60 * $pitch}] -2.0
drop1 hv_n        [expr {79 * $pitch}] -2.0
drop1 pd          [expr {82 * $pitch}] -2.0
drop1 pd_slow     [expr {83 * $pitch}] -2.0

# drops from the top heads, on metal3 over the columns
foreach {net index} {vbat 0 active_top 55 active2 56 active2 57} {
    set x [expr {$index * $pitch}]
    drop3 $net $x [stack $x [expr {$height($index) + 1.0}]]
}

# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------
# Each device is placed with its bottom on the device row. Source leaves to
# the left and drain to the right on metal1 at the device's centre, the gate
# leaves upwards from its top contact, and the body from the metal1 over the
# bottom of the guard ring.

# cell and centre x, then from the generator's drawing: half width and height,
# contact x, guard and gate offsets
array set device {
    mf   {pa_ladder_mf    5.0 4.925 1.205 4.145 0.785 0.485}
    mp   {pa_ladder_mp   13.0 1.0   1.495 0.22  0.785 0.775}
    mfa  {pa_ladder_mfa  21.0 4.925 7.295 4.145 0.785 6.575}
    ms3  {pa_ladder_ms3  30.0 1.54  3.985 0.395 1.01  2.82}
    ms2p {pa_ladder_ms2p 36.0 1.54  6.485 0.395 1.01  5.32}
    ms2n {pa_ladder_ms2n 41.0 1.395 3.795 0.395 0.965 2.775}
    mst  {pa_ladder_mst  52.0 3.515 6.485 2.37  1.01  5.32}
    mhp  {pa_ladder_mhp  60.0 1.54  2.485 0.395 1.01  1.32}
    mhn  {pa_ladder_mhn  65.0 1.395 1.795 0.395 0.965 0.775}
    mls  {pa_ladder_mls  70.0 1.395 2.295 0.395 0.965 1.275}
    men  {pa_ladder_men  75.0 1.0   1.495 0.22  0.785 0.775}
    mep  {pa_ladder_mep  80.0 1.055 2.095 0.22  0.83  1.32}
    cpd  {pa_ladder_cpd  86.0 2.925 2.995 2.145 0.785 2.275}
}
array set width {mf 0.42 mp 1 mfa 12.6 ms3 5 ms2p 10 ms2n 5 mst 10 mhp 2 mhn 1 mls 2 men 1 mep 2 cpd 4}

foreach name [array names device] {
    lassign $device($name) cell x half_width half_height contact guard gate
    place $cell $x [expr {$device_row + $half_height}]
}

proc where {name} {
    global device device_row width
    lassign $device($name) cell x half_width half_height contact guard gate
    set y [expr {$device_row + $half_height}]
    return [dict create x $x y $y left [expr {$x - $half_width - 0.5}] \
        right [expr {$x + $half_width + 0.5}] contact $contact \
        guard [expr {$y - $width($name) / 2.0 - $guard}] \
        gate [expr {$y + $gate}] top [expr {$y + $half_height + 0.6}]]
}

# source or drain out to one side, on metal1
proc side {name which} {
    set place [where $name]
    set x [dict get $place x]
    set y [dict get $place y]
    set contact [dict get $place contact]
    if {$which eq "left"} {
        horizontal m1 $y [dict get $place left] [expr {$x - $contact}]
    } else {
        horizontal m1 $y [expr {$x + $contact}] [dict get $place right]
    }
    return [list [dict get $place $which] $y]
}

proc up {net name which} {
    lassign [side $name $which] x y
    drop3 $net $x [stack $x $y]
}

proc gate {net name} {
    set place [where $name]
    set x [dict get $place x]
    set top [dict get $place top]
    vertical m1 $x [dict get $place gate] $top 0.23

    # the unused bottom contact is too small alone for metal1's area rule
    set bottom [expr {2 * [dict get $place y] - [dict get $place gate]}]
    horizontal m1 $bottom [expr {$x - 0.25}] [expr {$x + 0.25}]
    drop3 $net $x [stack $x $top]
}

# source and body together on a rail
proc grounded {net name} {
    set place [where $name]
    lassign [side $name left] x y
    horizontal m1 [dict get $place guard] $x [dict get $place x]
    rail $net $x $y
}

# body alone on a rail, straight down from the guard ring
proc body {net name} {
    set place [where $name]
    rail $net [dict get $place x] [dict get $place guard]
}

# body tied to the source that leaves to the left
proc tied {name} {
    set place [where $name]
    set x [dict get $place left]
    horizontal m1 [dict get $place guard] $x [dict get $place x]
    vertical m1 $x [dict get $place guard] [dict get $place y] 0.23
}

# foot devices and power-down switch
grounded vss mf
gate     foot mf
up       foot mf right
grounded vss mp
gate     pd mp
up       foot mp right
grounded vss mfa
gate     active_foot mfa
up       active_foot mfa right

# tap switches
up       tap3 ms3 left
gate     hv_n ms3
up       active3 ms3 right
body     vbat ms3
up       tap2 ms2p left
tied     ms2p
gate     hv_n ms2p
up       active2 ms2p right
up       active2 ms2n left
gate     hv_p ms2n
up       tap2 ms2n right
body     vss ms2n

# level shifter
grounded vbat mhp
gate     hv_n mhp
up       hv_p mhp right
grounded vss mhn
gate     hv_n mhn
up       hv_p mhn right
grounded vss mls
gate     enable mls
up       hv_n mls right
grounded vss men
gate     pd_slow men
up       enable men right
up       vdd mep left
tied     mep
gate     pd_slow mep
up       enable mep right
grounded vss cpd
gate     pd_slow cpd
rail     vss {*}[side cpd right]

# top switch: six fingers, sources strapped above the centre and drains
# below it on metal2, gates joined across their top contacts
set place [where mst]
set x [dict get $place x]
set y [dict get $place y]
for {set finger 0} {$finger <= 6} {incr finger} {
    set strip [expr {$x + ($finger - 3) * 0.79}]
    via1 $strip [expr {$y + ($finger % 2 ? -2.5 : 2.5)}]
}
horizontal m2 [expr {$y + 2.5}] [expr {$x - 2.37}] [expr {$x + 2.37}] 0.32
horizontal m2 [expr {$y - 2.5}] [expr {$x - 1.58}] [expr {$x + 1.58}] 0.32
via2 [expr {$x - 2.37}] [expr {$y + 2.5}]
vertical m3 [expr {$x - 2.37}] [expr {$y + 2.5}] $rail_vbat
via2 [expr {$x - 2.37}] $rail_vbat
via2 [expr {$x + 1.58}] [expr {$y - 2.5}]
drop3 active_top [expr {$x + 1.58}] [expr {$y - 2.5}]
rect m1 [expr {$x - 2.205}] [expr {$y + 5.205}] [expr {$x + 2.205}] [expr {$y + 5.435}]
gate hv_n mst
body vbat mst

# ----------------------------------------------------------------------------
# Tracks, rails and labels
# ----------------------------------------------------------------------------

set left  -3.5
set right 92.0
horizontal m2 $rail_vss  $left $right 0.5
horizontal m2 $rail_vbat $left $right 0.5
via2 91.0 $rail_vbat
drop3 vbat 91.0 $rail_vbat

# ports sit at the left end of their tracks
reach tap4 -2.0
foreach net $nets {
    lassign $span($net) low high
    horizontal m2 $track($net) [expr {$low - 0.3}] [expr {$high + 0.3}] 0.4
}
foreach net {vbat tap2 tap3 tap4 pd vdd} {
    pin $net m2 [expr {[lindex $span($net) 0] - 0.1}] $track($net) 1
}
pin vss m2 [expr {$left + 0.2}] $rail_vss 1
foreach net {foot active_foot active_top active3 active2 enable hv_n hv_p pd_slow} {
    pin $net m2 [expr {[lindex $span($net) 0] - 0.1}] $track($net)
}

gds write pa_ladder
quit -noprompt
