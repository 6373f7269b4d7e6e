v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pa_trim_dac.sch  4-bit binary-weighted bias current DAC
------------------------------------------------------------} -400 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=idac}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=trim3}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=trim2}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=trim0}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 -40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l10 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pass gate with MPP, opens iref in power-down; L 0.5 and 1 hold its leakage near 10 nA at ff 85 C} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=MPP L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 150 0 0 {name=l14 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 280 120 0 0 {name=l15 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 120 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {lvt so iref sits near 1.1 V at vdd 1.62} 340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RN W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {R x 10 uA sets every unit's Vds near 0.27 V} 620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNRC L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 190 0 0 {name=l21 sig_type=std_logic lab=nref_mid}
C {lab_pin.sym} 580 160 0 0 {name=l22 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 620 160 0 0 {name=l23 sig_type=std_logic lab=vss}
T {ref cascode, 1.25 x unit cascode density} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MNR L=2 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 0 {name=l24 sig_type=std_logic lab=nref_mid}
C {lab_pin.sym} 620 310 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 280 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 280 0 0 {name=l27 sig_type=std_logic lab=vss}
T {5 fingers for 10 uA against 4 for an 8 uA unit} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNCA L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l28 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 920 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MNCB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 150 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 120 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 120 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MU00 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l36 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 20 530 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 500 0 0 {name=l39 sig_type=std_logic lab=vss}
T {unit 8 uA, L 2 for matching and output resistance} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 500 0 0 {name=MU01 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 470 0 0 {name=l40 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 180 530 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 500 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 500 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=MU02 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l44 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 340 530 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 500 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 500 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=MU03 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l48 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 500 530 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 500 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 500 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 500 0 0 {name=MU04 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 470 0 0 {name=l52 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 660 530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 500 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MU05 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l56 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 820 530 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 500 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=MU06 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l60 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 980 530 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 500 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 500 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 500 0 0 {name=MU07 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 470 0 0 {name=l64 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 1140 530 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 500 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1140 500 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MU08 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l68 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 20 650 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 620 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 620 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 620 0 0 {name=MU09 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 590 0 0 {name=l72 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 180 650 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 620 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 620 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 620 0 0 {name=MU10 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 590 0 0 {name=l76 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 340 650 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 620 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 620 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 620 0 0 {name=MU11 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 590 0 0 {name=l80 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 500 650 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 620 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 620 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 620 0 0 {name=MU12 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 590 0 0 {name=l84 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 660 650 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 620 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 620 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=MU13 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 590 0 0 {name=l88 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 820 650 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 620 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 620 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 620 0 0 {name=MU14 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 590 0 0 {name=l92 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 980 650 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 620 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 620 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 620 0 0 {name=MU15 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 590 0 0 {name=l96 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 1140 650 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 620 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1140 620 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MU16 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l100 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} 20 770 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 740 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 740 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 740 0 0 {name=MU17 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 710 0 0 {name=l104 sig_type=std_logic lab=unit_b0}
C {lab_pin.sym} 180 770 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 740 0 0 {name=l106 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 740 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 740 0 0 {name=MU18 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 710 0 0 {name=l108 sig_type=std_logic lab=unit_b1}
C {lab_pin.sym} 340 770 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 740 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 740 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 740 0 0 {name=MU19 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 710 0 0 {name=l112 sig_type=std_logic lab=unit_b1}
C {lab_pin.sym} 500 770 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 740 0 0 {name=l114 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 740 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 740 0 0 {name=MU20 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 710 0 0 {name=l116 sig_type=std_logic lab=unit_b2}
C {lab_pin.sym} 660 770 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 740 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 740 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 740 0 0 {name=MU21 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 710 0 0 {name=l120 sig_type=std_logic lab=unit_b2}
C {lab_pin.sym} 820 770 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 740 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 740 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 740 0 0 {name=MU22 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 710 0 0 {name=l124 sig_type=std_logic lab=unit_b2}
C {lab_pin.sym} 980 770 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 740 0 0 {name=l126 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 740 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 740 0 0 {name=MU23 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 710 0 0 {name=l128 sig_type=std_logic lab=unit_b2}
C {lab_pin.sym} 1140 770 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 740 0 0 {name=l130 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1140 740 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MU24 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l132 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} 20 890 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 860 0 0 {name=l134 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 860 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 860 0 0 {name=MU25 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 830 0 0 {name=l136 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} 180 890 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 860 0 0 {name=l138 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 860 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 860 0 0 {name=MU26 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 830 0 0 {name=l140 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} 340 890 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 860 0 0 {name=l142 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 860 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 860 0 0 {name=MU27 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 830 0 0 {name=l144 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} 500 890 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 860 0 0 {name=l146 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 860 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 860 0 0 {name=MU28 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 830 0 0 {name=l148 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} 660 890 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 860 0 0 {name=l150 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 860 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 860 0 0 {name=MU29 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l152 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} 820 890 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 860 0 0 {name=l154 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 860 0 0 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 860 0 0 {name=MU30 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=l156 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} 980 890 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 860 0 0 {name=l158 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 860 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 860 0 0 {name=MU31 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 830 0 0 {name=l160 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} 1140 890 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 860 0 0 {name=l162 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1140 860 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MD0 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1030 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l167 sig_type=std_logic lab=vss}
T {array dummies} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1000 0 0 {name=MD1 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1030 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1000 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=MD2 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1030 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1000 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1000 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=MD3 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1030 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1000 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MC_fixed L=0.5 W=34 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l180 sig_type=std_logic lab=casc_fixed}
C {lab_pin.sym} 20 1230 0 0 {name=l181 sig_type=std_logic lab=unit_fixed}
C {lab_pin.sym} -20 1200 0 0 {name=l182 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 20 1200 0 0 {name=l183 sig_type=std_logic lab=vss}
T {cascode W 2 per unit, gate at the ref cascode's} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MS_fixed L=0.15 W=17 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l184 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 420 1230 0 0 {name=l185 sig_type=std_logic lab=casc_fixed}
C {lab_pin.sym} 380 1200 0 0 {name=l186 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 1200 0 0 {name=l187 sig_type=std_logic lab=vss}
T {switch W 1 per unit, drop under 10 mV} 440 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MC_b0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l188 sig_type=std_logic lab=casc_b0}
C {lab_pin.sym} 20 1350 0 0 {name=l189 sig_type=std_logic lab=unit_b0}
C {lab_pin.sym} -20 1320 0 0 {name=l190 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 20 1320 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=MS_b0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l192 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 420 1350 0 0 {name=l193 sig_type=std_logic lab=casc_b0}
C {lab_pin.sym} 380 1320 0 0 {name=l194 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 420 1320 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MC_b1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l196 sig_type=std_logic lab=casc_b1}
C {lab_pin.sym} 20 1470 0 0 {name=l197 sig_type=std_logic lab=unit_b1}
C {lab_pin.sym} -20 1440 0 0 {name=l198 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 20 1440 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MS_b1 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l200 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 420 1470 0 0 {name=l201 sig_type=std_logic lab=casc_b1}
C {lab_pin.sym} 380 1440 0 0 {name=l202 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 420 1440 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MC_b2 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l204 sig_type=std_logic lab=casc_b2}
C {lab_pin.sym} 20 1590 0 0 {name=l205 sig_type=std_logic lab=unit_b2}
C {lab_pin.sym} -20 1560 0 0 {name=l206 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 20 1560 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MS_b2 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l208 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 420 1590 0 0 {name=l209 sig_type=std_logic lab=casc_b2}
C {lab_pin.sym} 380 1560 0 0 {name=l210 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 420 1560 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MC_b3 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l212 sig_type=std_logic lab=casc_b3}
C {lab_pin.sym} 20 1710 0 0 {name=l213 sig_type=std_logic lab=unit_b3}
C {lab_pin.sym} -20 1680 0 0 {name=l214 sig_type=std_logic lab=nref_top}
C {lab_pin.sym} 20 1680 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1680 0 0 {name=MS_b3 L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l216 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 420 1710 0 0 {name=l217 sig_type=std_logic lab=casc_b3}
C {lab_pin.sym} 380 1680 0 0 {name=l218 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 420 1680 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=MPD L=6 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 530 0 0 {name=l221 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 880 500 0 0 {name=l222 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 920 500 0 0 {name=l223 sig_type=std_logic lab=vdd}
T {lvt W 240 L 6: Vsg 0.75 V leaves the cascodes room at vdd 1.62; L 6 for output resistance} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=MPO L=6 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 730 0 0 {name=l225 sig_type=std_logic lab=idac}
C {lab_pin.sym} 880 700 0 0 {name=l226 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 920 700 0 0 {name=l227 sig_type=std_logic lab=vdd}
T {1:1 with MPD} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 910 0 0 {name=l229 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 880 880 0 0 {name=l230 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 880 0 0 {name=l231 sig_type=std_logic lab=vdd}
T {pulls the mirror off in power-down} 940 860 0 0 0.2 0.2 {}
