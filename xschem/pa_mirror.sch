v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pa_mirror.sch  bottom-gate bias with drain equaliser
------------------------------------------------------------} -400 -520 0 0 0.4 0.4 {}
T {Ports} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=rep_d}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=d1}
C {opin.sym} -400 -200 0 0 {name=p9 lab=ota_out}
C {opin.sym} -400 -320 0 0 {name=p3 lab=rep_g}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=rep_gate}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=g1}
C {ipin.sym} -400 -260 0 0 {name=p6 lab=pd}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=vss}
T {d1 low-pass} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RL W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=d1_filtered}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 200 k; W 0.35 keeps its own capacitance at d1 near 7 fF} 20 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=CL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -190 0 0 {name=l4 sig_type=std_logic lab=d1_filtered}
C {lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=vss}
T {1 pF: 200 ns, so 1.4 V peak of 2.44 GHz at d1 leaves 0.5 mV; 150 to 270 ns over the res and cap corners} 20 -180 0 0 0.2 0.2 {}
T {Equaliser OTA, folded cascode} 500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -440 0 0 {name=MPT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -470 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -410 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 630 -440 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 670 -440 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {tail 2 uA, 1:1 with MPBI; low Vt, since a standard PMOS needs 1.15 V of Vsg at 2 uA} 690 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MPA L=0.35 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -270 0 0 {name=l11 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 480 -300 0 0 {name=l12 sig_type=std_logic lab=rep_d}
C {lab_pin.sym} 520 -300 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {input pair, low Vt in weak inversion: Vsg 0.44 V at ss, -40 C and 1.1 V of input. Its well on vdd raises Vsg near ground, so the pair still conducts into the folds with both inputs at 0 V} 540 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MPB L=0.35 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -270 0 0 {name=l15 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 780 -300 0 0 {name=l16 sig_type=std_logic lab=d1_filtered}
C {lab_pin.sym} 820 -300 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {rep_d above d1 starves MPA and raises rep_g, so the replica sinks more} 840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNSA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l18 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 520 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {fold sinks 2 uA each, 1:1 with MNBD} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNSB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l22 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 820 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MNCA L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l26 sig_type=std_logic lab=load}
C {lab_pin.sym} 520 -30 0 0 {name=l27 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 480 -60 0 0 {name=l28 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 520 -60 0 0 {name=l29 sig_type=std_logic lab=vss}
T {cascodes at MNBD's density: the folds sit at the drop on RC, 0.1 to 0.2 V} 540 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MNCB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l30 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 820 -30 0 0 {name=l31 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 780 -60 0 0 {name=l32 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 820 -60 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -180 0 0 {name=MPLA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -210 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -150 0 0 {name=l35 sig_type=std_logic lab=load}
C {lab_pin.sym} 480 -180 0 0 {name=l36 sig_type=std_logic lab=load}
C {lab_pin.sym} 520 -180 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {output mirror, L 4: its Vsd differs from MPLA's by up to 1 V} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -180 0 0 {name=MPLB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -150 0 0 {name=l39 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 780 -180 0 0 {name=l40 sig_type=std_logic lab=load}
C {lab_pin.sym} 820 -180 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=CM model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l42 sig_type=std_logic lab=rep_g}
C {lab_pin.sym} 1100 -170 0 0 {name=l43 sig_type=std_logic lab=rep_d}
T {2.5 pF Miller across the replica: the OTA's own pole then dominates} 1120 -220 0 0 0.2 0.2 {}
T {OTA bias and power-down} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPBI L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 300 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 300 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=RBI W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 390 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 450 0 0 {name=l49 sig_type=std_logic lab=bias_switch}
C {lab_pin.sym} -20 420 0 0 {name=l50 sig_type=std_logic lab=vss}
T {about 550 k: 2 uA at tt and 1.8 V, 1.2 to 3.4 uA over the corners} 20 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MNBS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l51 sig_type=std_logic lab=bias_switch}
C {lab_pin.sym} 20 570 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 540 0 0 {name=l53 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 540 0 0 {name=l54 sig_type=std_logic lab=vss}
T {opens the bias string in power-down} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MPBC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 330 0 0 {name=l56 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 280 300 0 0 {name=l57 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 300 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 300 420 0 0 {name=RC W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 390 0 0 {name=l59 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 300 450 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 420 0 0 {name=l61 sig_type=std_logic lab=vss}
T {about 80 k, 0.14 of RBI: the cascode step tracks the bias current, 0.1 to 0.25 V} 320 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MNBD L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 570 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 540 0 0 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 540 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPBU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=l67 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 300 0 0 {name=l68 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 300 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {holds the tail and bias off in power-down} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 510 0 0 {name=l71 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 580 480 0 0 {name=l72 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 480 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l74 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l76 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 600 0 0 {name=l77 sig_type=std_logic lab=vss}
T {Bottom-gate feed} 1400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=RF W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l78 sig_type=std_logic lab=rep_gate}
C {lab_pin.sym} 1400 -270 0 0 {name=l79 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1380 -300 0 0 {name=l80 sig_type=std_logic lab=vss}
T {about 15 k: with the 1.8 pF driver coupling and M1 at g1, about 40 ns, and still 500 times the g1 reactance at 2.44 GHz} 1420 -320 0 0 0.2 0.2 {}
T {Power-down clamps} 1400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MKG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l81 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1420 30 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l83 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 0 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=MKR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l85 sig_type=std_logic lab=rep_g}
C {lab_pin.sym} 1420 150 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l87 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 120 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MKX L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 0 {name=l89 sig_type=std_logic lab=rep_d}
C {lab_pin.sym} 1420 270 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 240 0 0 {name=l91 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 240 0 0 {name=l92 sig_type=std_logic lab=vss}
