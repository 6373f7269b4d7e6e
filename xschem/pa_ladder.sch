v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------} 0 -900 0 0 0.4 0.4 {}
T {pa_ladder.sch  upper-gate bias ladder with power-down} 0 -870 0 0 0.4 0.4 {}
T {-----------------------------------------------------------------} 0 -840 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -760 0 0 {name=p1 lab=vbat}
C {devices/opin.sym} -400 -720 0 0 {name=p2 lab=tap2}
C {devices/opin.sym} -400 -680 0 0 {name=p3 lab=tap3}
C {devices/opin.sym} -400 -640 0 0 {name=p4 lab=tap4}
C {devices/ipin.sym} -400 -600 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -400 -560 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=vss}
T {res_high_po string} 0 -780 0 0 0.4 0.4 {}
T {2.4 Mohm of W 0.35 poly: 1.2 uA at 3.6 V, low res, 85 C (1.65 uA in power-down)} 0 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -650 0 0 {name=R4 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l8 sig_type=std_logic lab=vbat}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l9 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l10 sig_type=std_logic lab=vss}
T {R4 L 8: tap4 2.99 V at 3.0 V; Vds4 is then about Vgs4, +24 % at 2.4 V, -40 C and -24 % at 3.6 V, 85 C} 40 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R3 W=0.35 L=779.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l11 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l12 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l13 sig_type=std_logic lab=vss}
T {R3 L 779.5: tap3 2.33 V at 3.0 V; Vds3 -13 to -4 %} 40 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -350 0 0 {name=R2 W=0.35 L=1001.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l14 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l15 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l16 sig_type=std_logic lab=vss}
T {R2 L 1001.2: tap2 1.47 V at 3.0 V; Vds2 +3 to +20 %} 40 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=0.35 L=612.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l17 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l18 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {R1 L 612.3: foot to tap2; tap slopes vs vbat 0.33 / 0.70 / 1.00; Vds1 -15 to +10 %} 40 -220 0 0 0.3 0.3 {}
T {Foot offset and power-down} 700 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MF L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l20 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l21 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l23 sig_type=std_logic lab=vss}
T {MF W 0.42 L 8: 0.95 V foot at 1 uA, within 5 mV from -40 to 85 C} 860 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l24 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l25 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {MP W 1: shorts the foot in power-down, the taps keep a division of vbat} 860 -420 0 0 0.3 0.3 {}
