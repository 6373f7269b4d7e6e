v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pa_driver.sch  self-biased inverter driver for the bottom gate
------------------------------------------------------------} -40 -560 0 0 0.4 0.4 {}
T {Ports} -40 -440 0 0 0.3 0.3 {}
T {Input coupling and feedback} 20 -260 0 0 0.3 0.3 {}
T {Inverter, first half, and power-down header} 360 -440 0 0 0.3 0.3 {}
T {Output coupling} 640 -140 0 0 0.3 0.3 {}
C {ipin.sym} -20 -400 0 0 {name=p1 lab=rf_in}
C {opin.sym} 120 -400 0 0 {name=p2 lab=drv_out}
C {opin.sym} 120 -370 0 0 {name=p3 lab=inv_out}
C {ipin.sym} -20 -370 0 0 {name=p4 lab=fb}
C {iopin.sym} -20 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -20 -310 0 0 {name=p6 lab=vss}
C {ipin.sym} -20 -280 0 0 {name=p7 lab=pd}
C {ipin.sym} -20 -250 0 0 {name=p8 lab=high}
C {opin.sym} 120 -340 0 0 {name=p9 lab=drv_out_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=rf_in}
T {2 x 30x30, the largest MIM cell (3.6 pF,
18 ohm at 2.44 GHz): over 6x the 0.55 pF at
the inverter input, so little drive is lost.
Bottom plate on the 50 ohm side.} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 -150 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -180 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 250 -120 0 0 {name=l4 sig_type=std_logic lab=fb}
C {lab_pin.sym} 230 -150 0 0 {name=l5 sig_type=std_logic lab=vss}
T {Rf about 10 kohm: 1% of load on the
inverter output, and with C1 the loop's
dominant pole (unity gain near 50 MHz).} 20 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3a L=0.25 W=320 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l102 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -270 0 0 {name=l103 sig_type=std_logic lab=vint_a}
C {lab_pin.sym} 420 -300 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {M3a and M3b W 320 each, the former
header halved: about 16 ohm on, 60 mV
at tt. L 0.25, not 0.15: at ff, 85 C the
short device leaks about 8 nA/um with
its gate at vdd, the longer one well
under 1 pA/um.} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=M2a L=0.35 W=150 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l105 sig_type=std_logic lab=vint_a}
C {lab_pin.sym} 380 -150 0 0 {name=l106 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -120 0 0 {name=l107 sig_type=std_logic lab=inv_out}
C {lab_pin.sym} 420 -150 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {Low Vt, L 0.35 (its least length). With
pfet_01v8 the inverter starves at ss, 1.62 V,
-40 C (0.3 mA), since Vtn + |Vtp| nears vdd.
W 150 a half, 300 in all: 7 mA at tt in the
high setting. Half as wide left the slow
hot gain at 11.1 dB with the drawn stack.} 460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1a L=0.15 W=100 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l109 sig_type=std_logic lab=inv_out}
C {lab_pin.sym} 380 0 0 0 {name=l110 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l112 sig_type=std_logic lab=vss}
T {W 100 a half in 5 um fingers: trip
point 0.87 V at tt, as with M2a and M2b
at half the widths.} 440 40 0 0 0.2 0.2 {}
T {Second half, off in the low setting} 1000 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M3b L=0.25 W=320 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l114 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1020 -270 0 0 {name=l115 sig_type=std_logic lab=vint_b}
C {lab_pin.sym} 1020 -300 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -150 0 0 {name=M2b L=0.35 W=150 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l117 sig_type=std_logic lab=vint_b}
C {lab_pin.sym} 980 -150 0 0 {name=l118 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 -120 0 0 {name=l119 sig_type=std_logic lab=inv_out_b}
C {lab_pin.sym} 1020 -150 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M1b L=0.15 W=100 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l121 sig_type=std_logic lab=inv_out_b}
C {lab_pin.sym} 980 0 0 0 {name=l122 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 30 0 0 {name=l123 sig_type=std_logic lab=foot_b}
C {lab_pin.sym} 1020 0 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M4 L=0.15 W=600 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l125 sig_type=std_logic lab=foot_b}
C {lab_pin.sym} 980 150 0 0 {name=l126 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1020 180 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 150 0 0 {name=l128 sig_type=std_logic lab=vss}
T {M4 W 600: the second half's foot, under
1 ohm on; W 200 cost 0.3 dB of the slow hot
gain. A half cut at its header alone still
biases its NMOS from the shared input and
output, and the current falls only to
about 0.7 of the whole.} 1060 130 0 0 0.2 0.2 {}
T {The second half's gates stay on in, at
the trip point that Rf holds for the first
half; matched halves put inv_out_b within a
few tens of mV of inv_out, which C2b blocks.
Switches that held them at vss in the low
setting hung their junctions on the input
and cost 1 to 2 dB of the high setting's
gain.} 1060 280 0 0 0.2 0.2 {}
T {Output tie} 1000 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MTN L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l301 sig_type=std_logic lab=inv_out}
C {lab_pin.sym} 980 500 0 0 {name=l302 sig_type=std_logic lab=tie_n_gate}
C {lab_pin.sym} 1020 530 0 0 {name=l303 sig_type=std_logic lab=inv_out_b}
C {lab_pin.sym} 1020 500 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 650 0 0 {name=MTP L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 620 0 0 {name=l305 sig_type=std_logic lab=inv_out}
C {lab_pin.sym} 980 650 0 0 {name=l306 sig_type=std_logic lab=tie_p_gate}
C {lab_pin.sym} 1020 680 0 0 {name=l307 sig_type=std_logic lab=inv_out_b}
C {lab_pin.sym} 1020 650 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {MTN and MTP, W 40, tie the two inverter
outputs in the high setting, an estimated
45 ohm at the trip point at ss, 1.62 V. The halves swing
alike, so the tie carries little RF, but it
holds the second half's open-loop output at
the first half's DC. Without it that output
drifted under a strong carrier and left g1 a
slow tail of 32 mV estimated at tt (10.6 mV
with 50 ohm, 21.6 mV with 1 kohm). W 80 cost
0.5 dB of the slow hot gain for no better
settling there. Low Vt for the overdrive at
mid-rail.} 1060 480 0 0 0.2 0.2 {}
T {Tie gate feeds} 1000 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 850 0 0 {name=RGTN W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 820 0 0 {name=l310 sig_type=std_logic lab=high}
C {lab_pin.sym} 1000 880 0 0 {name=l311 sig_type=std_logic lab=tie_n_gate}
C {lab_pin.sym} 980 850 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=RGTP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 970 0 0 {name=l313 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 1000 1030 0 0 {name=l314 sig_type=std_logic lab=tie_p_gate}
C {lab_pin.sym} 980 1000 0 0 {name=l315 sig_type=std_logic lab=vss}
T {RGTN and RGTP about 100 kohm, over 100
times the tie gates' reactance at 2.44 GHz:
each gate follows its channel, which swings
with the outputs, instead of pulling the
high pin and high_n through its capacitance
(about 0.6 V peak on the pin without them).
Under 10 ns with the gate, against a mode
change of microseconds.} 1060 820 0 0 0.2 0.2 {}
T {Setting logic} 1500 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l142 sig_type=std_logic lab=high}
C {lab_pin.sym} 1520 -270 0 0 {name=l143 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 1520 -300 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l145 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 1480 -200 0 0 {name=l146 sig_type=std_logic lab=high}
C {lab_pin.sym} 1520 -170 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -200 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=MRP1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -50 0 0 {name=l150 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 -20 0 0 {name=l151 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1520 -50 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 50 0 0 {name=MRP2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 20 0 0 {name=l153 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1480 50 0 0 {name=l154 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 1520 80 0 0 {name=l155 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1520 50 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MRN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l157 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1480 150 0 0 {name=l158 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 180 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 150 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MRN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l161 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1480 250 0 0 {name=l162 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 1520 280 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l164 sig_type=std_logic lab=vss}
T {on_b = high and not pd, a NOR of pd
and high_n; off_b is its inverse.} 1560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l166 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1520 430 0 0 {name=l167 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1520 400 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MON L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l169 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1480 500 0 0 {name=l170 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1520 530 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2a model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l18 sig_type=std_logic lab=drv_out}
C {lab_pin.sym} 600 30 0 0 {name=l19 sig_type=std_logic lab=inv_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=C2b model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l20 sig_type=std_logic lab=drv_out_b}
C {lab_pin.sym} 600 180 0 0 {name=l21 sig_type=std_logic lab=inv_out_b}
T {C2a and C2b 21.2x21.2 (0.9 pF each), a
30x30 cell (1.8 pF) halved. Each half of the
inverter drives one gate half of M1 through
its own capacitor, so g1b follows g1 at RF
with no switch in its path, and in the low
setting C2b hangs from the dead half instead
of loading the live one. g1 takes 0.77 of the
inverter swing at ss, 85 C. The inverter's
own rails bound the g1 swing. Bottom plates
toward the inverter.} 640 -100 0 0 0.2 0.2 {}
