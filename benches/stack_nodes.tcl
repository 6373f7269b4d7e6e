# ----------------------------------------------------------------------------
# stack_nodes.tcl  probe names of the four stacked devices
# ----------------------------------------------------------------------------
# Drain, gate, source and body of M1 to M4 as the benches save them. Each body
# is tied to its own source.

set stack_devices {
    m1 {v(xcore.xloops.d1)  v(xcore.xloops.g1) 0          0}
    m2 {v(xcore.xloops.d2)  v(xcore.xloops.xstack.gate2) v(xcore.xloops.d1) v(xcore.xloops.d1)}
    m3 {v(xcore.xloops.d3)  v(xcore.xloops.xstack.gate3) v(xcore.xloops.d2) v(xcore.xloops.d2)}
    m4 {v(rf_drain)  v(xcore.xloops.xstack.gate4) v(xcore.xloops.d3) v(xcore.xloops.d3)}
}

# M1b shares M1's drain and source and takes g1b, which follows g1 in the
# high setting and sits at vss in the low one, so only the stress counts it.
set stress_devices [dict merge $stack_devices {
    m1b {v(xcore.xloops.d1)  v(xcore.xloops.g1b) 0 0}
}]

# Gate biases under the carrier, each with the slowest time constant of its
# tail. The equaliser's loop through M1 and d1 leaves g1 and the driver a
# tail of 280 to 360 ns in the 2 us runs, and the ladder taps settle C2 to C4
# within 90 ns, so each is given some margin.
set gate_tails {
    v(xcore.xloops.xdriver.in)   400e-9
    v(xcore.xloops.g1)           400e-9
    v(xcore.xloops.xstack.gate2) 150e-9
    v(xcore.xloops.xstack.gate3) 150e-9
    v(xcore.xloops.xstack.gate4) 150e-9
}
