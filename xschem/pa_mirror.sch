v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pa_mirror.sch  bottom-gate bias mirror with drain-tracking replica
------------------------------------------------------------} -400 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=idac}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=rep_d}
C {opin.sym} -400 -140 0 0 {name=p3 lab=rep_g}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=g1}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=tap2}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=pd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=tap2_filtered}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 95 k into CT} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=CT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=tap2_filtered}
C {lab_pin.sym} 0 190 0 0 {name=l5 sig_type=std_logic lab=vss}
T {0.2 pF, tap filter: 91 k into it is 8.7 MHz, 49 dB down at 2.44 GHz, and it no longer slows g2} 20 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2R L=0.15 W=40 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=idac}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=rep_d}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=tap2_filtered}
C {lab_pin.sym} 320 0 0 0 {name=l9 sig_type=std_logic lab=rep_d}
T {replica of M2, 16 of its fingers: rep_d tracks M1's drain; body at source, own p-well in deep n-well as M2} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -90 0 0 {name=l11 sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 580 -120 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 -120 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {cuts the native follower, which conducts at Vgs 0} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 0 0 0 {name=MF L=0.9 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=rep_g}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=idac}
C {lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {native follower: a 0.35 to 0.5 V shift keeps idac at 0.9 to 1.25 V, inside the DAC's compliance} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=RB W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 130 0 0 {name=l18 sig_type=std_logic lab=rep_g}
C {lab_pin.sym} 600 190 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l20 sig_type=std_logic lab=vss}
T {follower bias, 15 to 21 uA} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RF W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l21 sig_type=std_logic lab=rep_g}
C {lab_pin.sym} 900 30 0 0 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {feed resistor, about 15 k: with the 1.8 pF driver coupling and M1 at g1, about 40 ns, and still 500 times the g1 reactance at 2.44 GHz} 920 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l24 sig_type=std_logic lab=idac}
C {lab_pin.sym} 300 230 0 0 {name=l25 sig_type=std_logic lab=vss}
T {1.8 pF, dominant pole of the replica loop: margin 69 deg or more} 320 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MKG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {power-down clamps} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MKR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l30 sig_type=std_logic lab=rep_g}
C {lab_pin.sym} 1220 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 120 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 120 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MKX L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l34 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1220 270 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 240 0 0 {name=l36 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 240 0 0 {name=l37 sig_type=std_logic lab=vss}
