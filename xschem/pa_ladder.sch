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
T {Keeper string, res_high_po} 0 -780 0 0 0.4 0.4 {}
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
T {Active string, on while pd is low} 1500 -780 0 0 0.4 0.4 {}
T {the keeper scaled by 30 at its poly width and foot length, so both strings divide alike over vbat, temperature and corner} 1500 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -650 0 0 {name=RA3 W=0.35 L=26.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -680 0 0 {name=l28 sig_type=std_logic lab=active_top}
C {devices/lab_pin.sym} 1500 -620 0 0 {name=l29 sig_type=std_logic lab=active3}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l30 sig_type=std_logic lab=vss}
T {RA3 L 26.25: (R4 + R3) / 30, no tap4, which settles on R4 alone} 1540 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -500 0 0 {name=RA2 W=0.35 L=33.375 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l31 sig_type=std_logic lab=active3}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l32 sig_type=std_logic lab=active2}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l33 sig_type=std_logic lab=vss}
T {RA2 L 33.375: R2 / 30, on the 5 nm grid} 1540 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -350 0 0 {name=RA1 W=0.35 L=20.41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -380 0 0 {name=l34 sig_type=std_logic lab=active2}
C {devices/lab_pin.sym} 1500 -320 0 0 {name=l35 sig_type=std_logic lab=active_foot}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l36 sig_type=std_logic lab=vss}
T {RA1 L 20.41: R1 / 30; with the keeper 20 kohm at tap2 and 21 kohm at tap3 (26 and 23 kohm at ss, -40 C)} 1540 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MFA L=8 W=12.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l37 sig_type=std_logic lab=active_foot}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l38 sig_type=std_logic lab=active_foot}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {MFA W 12.6 L 8: MF times 30, same foot offset} 1560 -220 0 0 0.3 0.3 {}
T {Active string switches} 2400 -780 0 0 0.4 0.4 {}
T {5 V devices: each holds off up to vbat in power-down} 2400 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -650 0 0 {name=MST L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -680 0 0 {name=l41 sig_type=std_logic lab=vbat}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l42 sig_type=std_logic lab=hv_n}
C {devices/lab_pin.sym} 2420 -620 0 0 {name=l43 sig_type=std_logic lab=active_top}
C {devices/lab_pin.sym} 2420 -650 0 0 {name=l44 sig_type=std_logic lab=vbat}
T {MST W 60: 80 to 190 ohm, under 5 mV at 36 uA, so the active taps stay on the keeper's} 2460 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -500 0 0 {name=MS3 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=l45 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l46 sig_type=std_logic lab=hv_n}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=l47 sig_type=std_logic lab=active3}
C {devices/lab_pin.sym} 2420 -500 0 0 {name=l48 sig_type=std_logic lab=vbat}
T {MS3 W 5: tap3 sits 1.9 to 2.8 V, where a PMOS alone conducts (1.5 to 3.8 kohm)} 2460 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -350 0 0 {name=MS2P L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -380 0 0 {name=l49 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 2380 -350 0 0 {name=l50 sig_type=std_logic lab=hv_n}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l51 sig_type=std_logic lab=active2}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l52 sig_type=std_logic lab=tap2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -200 0 0 {name=MS2N L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l53 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l54 sig_type=std_logic lab=hv_p}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l55 sig_type=std_logic lab=active2}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {MS2P W 10, body on tap2 to drop the body effect: 6.3 kohm with MS2N at ss, -40 C, 2.4 V} 2460 -370 0 0 0.3 0.3 {}
T {MS2N W 5: tap2 sits 1.25 to 1.65 V, too low for a PMOS alone at ss, -40 C} 2460 -220 0 0 0.3 0.3 {}
T {Level shifter} 3300 -780 0 0 0.4 0.4 {}
T {no static current in power-down: hv_n = vbat, hv_p = 0} 3300 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -650 0 0 {name=MEP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -680 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -650 0 0 {name=l58 sig_type=std_logic lab=pd_slow}
C {devices/lab_pin.sym} 3320 -620 0 0 {name=l59 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 3320 -650 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -500 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -530 0 0 {name=l61 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 3280 -500 0 0 {name=l62 sig_type=std_logic lab=pd_slow}
C {devices/lab_pin.sym} 3320 -470 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -500 0 0 {name=l64 sig_type=std_logic lab=vss}
T {MEP W 2: holds enable at vdd against the coupling from pd_slow} 3360 -670 0 0 0.3 0.3 {}
T {MEN W 1: enable to vss in power-down; it drives the MLS gate alone} 3360 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3900 -650 0 0 {name=RLS W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -680 0 0 {name=l65 sig_type=std_logic lab=vbat}
C {devices/lab_pin.sym} 3900 -620 0 0 {name=l66 sig_type=std_logic lab=hv_n}
C {devices/lab_pin.sym} 3880 -650 0 0 {name=l67 sig_type=std_logic lab=vss}
T {RLS L 1000: about 1 Mohm, 3 uA while active} 3940 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -500 0 0 {name=MLS L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -530 0 0 {name=l68 sig_type=std_logic lab=hv_n}
C {devices/lab_pin.sym} 3880 -500 0 0 {name=l69 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 3920 -470 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -500 0 0 {name=l71 sig_type=std_logic lab=vss}
T {MLS W 2: pulls hv_n to vss against RLS from vdd-level drive} 3960 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 -650 0 0 {name=MHP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -680 0 0 {name=l72 sig_type=std_logic lab=vbat}
C {devices/lab_pin.sym} 4580 -650 0 0 {name=l73 sig_type=std_logic lab=hv_n}
C {devices/lab_pin.sym} 4620 -620 0 0 {name=l74 sig_type=std_logic lab=hv_p}
C {devices/lab_pin.sym} 4620 -650 0 0 {name=l75 sig_type=std_logic lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4600 -500 0 0 {name=MHN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -530 0 0 {name=l76 sig_type=std_logic lab=hv_p}
C {devices/lab_pin.sym} 4580 -500 0 0 {name=l77 sig_type=std_logic lab=hv_n}
C {devices/lab_pin.sym} 4620 -470 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 -500 0 0 {name=l79 sig_type=std_logic lab=vss}
T {MHP W 2: hv_p at vbat while active, for the MS2N gate} 4660 -670 0 0 0.3 0.3 {}
T {MHN W 1: hv_p at vss in power-down} 4660 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -350 0 0 {name=RPD W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -380 0 0 {name=l100 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3300 -320 0 0 {name=l101 sig_type=std_logic lab=pd_slow}
C {devices/lab_pin.sym} 3280 -350 0 0 {name=l102 sig_type=std_logic lab=vss}
T {RPD L 100 and CPD W 4 L 4: about 100 kohm into 0.1 pF, so the inverter sees a slow edge and the pd edge couples only a few mV into enable} 3340 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=CPD L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l104 sig_type=std_logic lab=pd_slow}
C {devices/lab_pin.sym} 3320 -170 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -200 0 0 {name=l106 sig_type=std_logic lab=vss}
