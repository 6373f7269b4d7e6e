v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------} 0 -900 0 0 0.4 0.4 {}
T {pa_stack.sch  four-high nfet_01v8 power stack with replica} 0 -870 0 0 0.4 0.4 {}
T {-----------------------------------------------------------------} 0 -840 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -760 0 0 {name=p1 lab=rf_drain}
C {devices/iopin.sym} -400 -720 0 0 {name=p2 lab=d3}
C {devices/iopin.sym} -400 -680 0 0 {name=p3 lab=d2}
C {devices/iopin.sym} -400 -640 0 0 {name=p4 lab=d1}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=g1}
C {devices/iopin.sym} -400 -560 0 0 {name=p6 lab=g2}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=g3}
C {devices/iopin.sym} -400 -480 0 0 {name=p8 lab=g4}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=rep_d}
C {devices/ipin.sym} -400 -400 0 0 {name=p10 lab=rep_g}
C {devices/iopin.sym} -400 -360 0 0 {name=p11 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p12 lab=dnw2}
C {devices/iopin.sym} -400 -320 0 0 {name=p13 lab=dnw3}
C {devices/iopin.sym} -400 -300 0 0 {name=p14 lab=dnw4}
T {Stack devices} -400 -300 0 0 0.4 0.4 {}
T {M2 to M4 each sit in their own p-well on deep n-well, body tied to source, DNW (ports dnw2 to dnw4) tied to the device's own drain through RW2 to RW4. M1a and M1b sit in the substrate with their sources at vss.} -400 -270 0 0 0.3 0.3 {}
T {The pw2dn and ps2dn junctions are added one level up on the dnw nets (p-well 625 um2 / 100 um and DNW 1100 um2 / 132 um for M2 and M3, 940 / 125 and 1540 / 157 for M4).} -400 -245 0 0 0.3 0.3 {}
T {Deep n-well ties} 1900 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -650 0 0 {name=RW4 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -680 0 0 {name=l47 sig_type=std_logic lab=rf_drain}
C {devices/lab_pin.sym} 1900 -620 0 0 {name=l48 sig_type=std_logic lab=dnw4}
C {devices/lab_pin.sym} 1880 -650 0 0 {name=l49 sig_type=std_logic lab=vss}
T {RW4 20 k: at 2.44 GHz the deep n-well floats, so pw2dn and ps2dn sit in series from d3 to the substrate instead of across M4; DC bias of both junctions unchanged} 1940 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -500 0 0 {name=RW3 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l50 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1900 -470 0 0 {name=l51 sig_type=std_logic lab=dnw3}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {RW3 20 k, as RW4} 1940 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -350 0 0 {name=RW2 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -380 0 0 {name=l53 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1900 -320 0 0 {name=l54 sig_type=std_logic lab=dnw2}
C {devices/lab_pin.sym} 1880 -350 0 0 {name=l55 sig_type=std_logic lab=vss}
T {RW2 20 k, as RW4; the p-well stays on the source, since a floating p-well forward-biases its source junction at ff, -40 C} 1940 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M4 L=0.15 W=600 nf=240 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l12 sig_type=std_logic lab=rf_drain}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l13 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l14 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l15 sig_type=std_logic lab=d3}
T {M4 W 600 (240 x 2.5): lower Vgs at 2 mA keeps quiescent Vds4 (tap4 near vbat) within 25 % at 2.4 V, -40 C; W 400 gives 27 %} 60 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M3 L=0.15 W=400 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l16 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l17 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l18 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l19 sig_type=std_logic lab=d2}
T {M3 W 400 (160 x 2.5): gm R_opt 2.5 at compression} 60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=400 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l20 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l21 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l23 sig_type=std_logic lab=d1}
T {M2 W 400 (160 x 2.5): gm R_opt 2.2 at 3 dB compression with the floating deep n-well (58 mS fundamental at tt)} 60 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1a L=0.15 W=200 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l24 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l25 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {M1a W 200 (80 x 2.5): half of M1, on in both settings; ratio 5 to the replica} 60 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1b L=0.15 W=200 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l60 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l61 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 20 130 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l63 sig_type=std_logic lab=vss}
T {M1b W 200 (80 x 2.5): the other half, interleaved with M1a about MR; its gate follows g1 in the high setting (ratio 10) and is held at vss in the low one. No gate stopper, the feed resistor and coupling cap damp g1} 60 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR L=0.15 W=40 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l28 sig_type=std_logic lab=rep_d}
C {devices/lab_pin.sym} -20 200 0 0 {name=l29 sig_type=std_logic lab=rep_g}
C {devices/lab_pin.sym} 20 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {MR W 40 (16 x 2.5): M1 finger, own mismatch, ratio 10 to M1a and M1b together} 60 180 0 0 0.3 0.3 {}
T {Gate capacitors C_k, eq. 3.5 with Cgd and node capacitance} 700 -760 0 0 0.4 0.4 {}
T {tools/stack_caps.tcl --gm "58.1m 66.7m 76.1m" --cgs "292f 315f 482f" --cgd "168f 171f 241f" --ropt 37.5 --cnode "230f 228f 251f" gives 896 / 285 / 220 fF (tt, 3.0 V, -3 dBm drive at 3 dB compression; gm fundamental from the transient, Cgs and Cgd as measured on the same devices before the well change; cnode is the drain junction below, the series pw2dn and ps2dn of the floating well and 30 fF of wiring, without the well junction across the device)} 700 -730 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -650 0 0 {name=C4 model=cap_mim_m3_1 W=4.92 L=4.92 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 700 -680 0 0 {name=l32 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 700 -620 0 0 {name=l33 sig_type=std_logic lab=vss}
T {C4 102 fF as 2 units of 4.92 um, half the 220 computed: 220 puts 1.07 V of fundamental on M4 and 2.30 V on a terminal pair at ff, -40 C, 3.6 V saturation} 740 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -650 0 0 {name=R4 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 1400 -680 0 0 {name=l34 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1400 -620 0 0 {name=l35 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l36 sig_type=std_logic lab=vss}
T {R4 12.7 ohm stopper, L 0.51 as the shortest body that the full DRC passes: 300 ohm in series with C_k wrecks the stacking} 1440 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=C3 model=cap_mim_m3_1 W=5.615 L=5.615 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l37 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l38 sig_type=std_logic lab=vss}
T {C3 132 fF as 2 units of 5.615 um, 0.46x the 285 computed: with C2 at 2.47 pF, larger C3 puts M3 above 2.0 V at ff, -40 C, 3.6 V saturation} 740 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -500 0 0 {name=R3 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l39 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l40 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l41 sig_type=std_logic lab=vss}
T {R3 12.7 ohm stopper, L 0.51 as the shortest body that the full DRC passes: 300 ohm in series with C_k wrecks the stacking} 1440 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -350 0 0 {name=C2 model=cap_mim_m3_1 W=17.44 L=17.44 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l42 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l43 sig_type=std_logic lab=vss}
T {C2 2.47 pF as 4 units of 17.44 um, 2.8x the 896 computed: the stiffer g2 moves swing from M3 and M4 onto M2, which keeps ff, -40 C, 3.6 V saturation at 1.93 V; 896 fF gives 2.30 V} 740 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -350 0 0 {name=R2 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 1400 -380 0 0 {name=l44 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1400 -320 0 0 {name=l45 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l46 sig_type=std_logic lab=vss}
T {R2 12.7 ohm stopper, L 0.51 as the shortest body that the full DRC passes: 300 ohm in series with C_k wrecks the stacking} 1440 -370 0 0 0.3 0.3 {}
T {Setting switches on the core rail} -900 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -100 0 0 {name=MSN L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -130 0 0 {name=l70 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -920 -100 0 0 {name=l71 sig_type=std_logic lab=msn_gate}
C {devices/lab_pin.sym} -880 -70 0 0 {name=l72 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} -880 -100 0 0 {name=l73 sig_type=std_logic lab=vss}
T {MSN W 60, low Vt, as a standard device is nearly off at ss, 1.62 V and g1's 0.75 V: joins g1b to g1 for DC in the high setting; both take the same RF from their own coupling capacitors in pa_driver, so the switch carries little of it} -840 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 0 0 0 {name=MSP L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -30 0 0 {name=l80 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} -920 0 0 0 {name=l81 sig_type=std_logic lab=msp_gate}
C {devices/lab_pin.sym} -880 30 0 0 {name=l82 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -880 0 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {MSP W 60: keeps the join closed at the g1 peaks above 1 V, where MSN runs out of overdrive} -840 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 100 0 0 {name=MSH L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 70 0 0 {name=l90 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} -920 100 0 0 {name=l91 sig_type=std_logic lab=high_n}
C {devices/lab_pin.sym} -880 130 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -880 100 0 0 {name=l93 sig_type=std_logic lab=vss}
T {MSH W 10: holds g1b within 15 mV of vss against 0.6 mA of d1 swing through M1b's Cgd in the low setting} -840 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 200 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 170 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -920 200 0 0 {name=l101 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} -880 230 0 0 {name=l102 sig_type=std_logic lab=high_n}
C {devices/lab_pin.sym} -880 200 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 300 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 270 0 0 {name=l110 sig_type=std_logic lab=high_n}
C {devices/lab_pin.sym} -920 300 0 0 {name=l111 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} -880 330 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -880 300 0 0 {name=l113 sig_type=std_logic lab=vss}
T {MIP and MIN: high_n for the switches, a minimum inverter} -840 280 0 0 0.3 0.3 {}
T {Gate feeds of MSN and MSP} -900 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -900 500 0 0 {name=RGN1 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 470 0 0 {name=l120 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} -900 530 0 0 {name=l121 sig_type=std_logic lab=msn_feed1}
C {devices/lab_pin.sym} -920 500 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -750 500 0 0 {name=RGN2 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -750 470 0 0 {name=l123 sig_type=std_logic lab=msn_feed1}
C {devices/lab_pin.sym} -750 530 0 0 {name=l124 sig_type=std_logic lab=msn_feed2}
C {devices/lab_pin.sym} -770 500 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -600 500 0 0 {name=RGN3 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 470 0 0 {name=l126 sig_type=std_logic lab=msn_feed2}
C {devices/lab_pin.sym} -600 530 0 0 {name=l127 sig_type=std_logic lab=msn_feed3}
C {devices/lab_pin.sym} -620 500 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -450 500 0 0 {name=RGN4 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -450 470 0 0 {name=l129 sig_type=std_logic lab=msn_feed3}
C {devices/lab_pin.sym} -450 530 0 0 {name=l130 sig_type=std_logic lab=msn_gate}
C {devices/lab_pin.sym} -470 500 0 0 {name=l131 sig_type=std_logic lab=vss}
T {RGN 4 x L 25, about 100 kohm: over 100 times the reactance of MSN's gate (about 85 fF) at 2.44 GHz, so the gate follows the channel and high carries a few uA of RF; RC under 10 ns against a mode change in microseconds} -410 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -900 600 0 0 {name=RGP1 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 570 0 0 {name=l132 sig_type=std_logic lab=high_n}
C {devices/lab_pin.sym} -900 630 0 0 {name=l133 sig_type=std_logic lab=msp_feed1}
C {devices/lab_pin.sym} -920 600 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -750 600 0 0 {name=RGP2 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -750 570 0 0 {name=l135 sig_type=std_logic lab=msp_feed1}
C {devices/lab_pin.sym} -750 630 0 0 {name=l136 sig_type=std_logic lab=msp_feed2}
C {devices/lab_pin.sym} -770 600 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -600 600 0 0 {name=RGP3 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 570 0 0 {name=l138 sig_type=std_logic lab=msp_feed2}
C {devices/lab_pin.sym} -600 630 0 0 {name=l139 sig_type=std_logic lab=msp_feed3}
C {devices/lab_pin.sym} -620 600 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -450 600 0 0 {name=RGP4 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -450 570 0 0 {name=l141 sig_type=std_logic lab=msp_feed3}
C {devices/lab_pin.sym} -450 630 0 0 {name=l142 sig_type=std_logic lab=msp_gate}
C {devices/lab_pin.sym} -470 600 0 0 {name=l143 sig_type=std_logic lab=vss}
T {RGP 4 x L 25, as RGN: over 100 times MSP's gate reactance from g1 at 1.1 V up, where MSP holds the join; RC under 10 ns} -410 580 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -280 0 0 {name=p15 lab=high}
C {devices/iopin.sym} -400 -260 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p17 lab=g1b}
