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
