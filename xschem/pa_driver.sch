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
T {Inverter and power-down header} 360 -440 0 0 0.3 0.3 {}
T {Output coupling} 640 -140 0 0 0.3 0.3 {}
C {ipin.sym} -20 -400 0 0 {name=p1 lab=rf_in}
C {opin.sym} 120 -400 0 0 {name=p2 lab=drv_out}
C {opin.sym} 120 -370 0 0 {name=p3 lab=inv_out}
C {ipin.sym} -20 -370 0 0 {name=p4 lab=fb}
C {iopin.sym} -20 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -20 -310 0 0 {name=p6 lab=vss}
C {ipin.sym} -20 -280 0 0 {name=p7 lab=pd}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3 L=0.25 W=640 nf=128 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -270 0 0 {name=l8 sig_type=std_logic lab=vint}
C {lab_pin.sym} 420 -300 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {W 640: about 8 ohm on, 60 mV at tt.
L 0.25, not 0.15: at ff, 85 C the short
device leaks about 8 nA/um with its gate
at vdd, the longer one well under 1 pA/um.} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=M2 L=0.35 W=300 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l10 sig_type=std_logic lab=vint}
C {lab_pin.sym} 380 -150 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -120 0 0 {name=l12 sig_type=std_logic lab=inv_out}
C {lab_pin.sym} 420 -150 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {Low Vt, L 0.35 (its least length). With
pfet_01v8 the inverter starves at ss, 1.62 V,
-40 C (0.3 mA), since Vtn + |Vtp| nears vdd.
W 300: 7 mA at tt with M1. Half as wide
left the slow hot gain at 11.1 dB with
the drawn stack's node capacitance.} 460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=200 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l14 sig_type=std_logic lab=inv_out}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {W 200 in 5 um fingers: trip point 0.87 V
at tt, as with M2 at half the widths.} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l18 sig_type=std_logic lab=drv_out}
C {lab_pin.sym} 600 30 0 0 {name=l19 sig_type=std_logic lab=inv_out}
T {30x30 (1.8 pF), the largest MIM cell:
g1 takes 0.77 of the inverter swing at
ss, 85 C (coupling stage -2.2 dB), which
lifts the slow hot gain above 12 dB. The
inverter's own rails bound the g1 swing.
Bottom plate toward the inverter.} 640 -100 0 0 0.2 0.2 {}
