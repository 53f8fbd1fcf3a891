v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PD}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VREFP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VREFN}
C {opin.sym} -400 120 0 0 {name=p4 lab=VCM}
C {opin.sym} -400 160 0 0 {name=p5 lab=PRE}
C {opin.sym} -400 200 0 0 {name=p6 lab=IB_FRONT}
C {opin.sym} -400 240 0 0 {name=p7 lab=IB_S2}
C {opin.sym} -400 280 0 0 {name=p8 lab=IB_S3}
C {opin.sym} -400 320 0 0 {name=p9 lab=IB_S4}
C {opin.sym} -400 360 0 0 {name=p10 lab=IB_S5}
C {opin.sym} -400 400 0 0 {name=p11 lab=IB_S6}
C {opin.sym} -400 440 0 0 {name=p12 lab=IB_S7}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {reference diode, unit NMOS of 10 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=source_b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {four units, sets the constant-gm ratio} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RREF L=7.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=source_b}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=VSS}
T {sets the reference current} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPA L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=cascode_a}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=VDD}
T {two PMOS units of 5 uA} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPCA L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=cascode_a}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=vbpc}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=VDD}
T {holds MPA at the drain voltage of the outputs} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPB L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=cascode_b}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=VDD}
T {two PMOS units of 5 uA} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPCB L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l24 lab=cascode_b}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=VDD}
T {wide-swing diode with MPB} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNV L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l28 lab=vbpc}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=VSS}
T {half unit, 5 uA} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPV L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=vbpc}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vbpc}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=VDD}
T {weak diode puts about 0.4 V across the PMOS sources} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 320 230 0 1 {name=l38 lab=startup_supply}
C {lab_pin.sym} 320 200 0 1 {name=l39 lab=VDD}
T {cuts the start-up pull-up in power-down} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MSU L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l40 lab=startup_supply}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=pre_2}
C {lab_pin.sym} 620 230 0 1 {name=l42 lab=startup}
C {lab_pin.sym} 620 200 0 1 {name=l43 lab=VDD}
T {weak pull-up, on only while PRE is high} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MSD L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l44 lab=startup}
C {lab_pin.sym} 880 200 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 920 230 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l47 lab=VSS}
T {overrides MSU once vbn is up} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MSX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l48 lab=startup}
C {lab_pin.sym} 1180 200 0 0 {name=l49 lab=PD}
C {lab_pin.sym} 1220 230 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l51 lab=VSS}
T {holds the start-up off in power-down} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MSI L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l52 lab=vbp}
C {lab_pin.sym} 1480 200 0 0 {name=l53 lab=startup}
C {lab_pin.sym} 1520 230 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l55 lab=VSS}
T {pulls vbp down to start the reference} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l56 lab=vbpc}
C {lab_pin.sym} 1780 200 0 0 {name=l57 lab=startup}
C {lab_pin.sym} 1820 230 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l59 lab=VSS}
T {opens the cascodes, whose bias also needs vbn} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MOF L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2080 200 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 2120 230 0 1 {name=l62 lab=out_f}
C {lab_pin.sym} 2120 200 0 1 {name=l63 lab=VDD}
T {4 PMOS units of 5 uA} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MOCF L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l64 lab=out_f}
C {lab_pin.sym} -20 400 0 0 {name=l65 lab=vbpc}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=IB_FRONT}
C {lab_pin.sym} 20 400 0 1 {name=l67 lab=VDD}
T {output cascode} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MOS2 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 320 430 0 1 {name=l70 lab=out_s2}
C {lab_pin.sym} 320 400 0 1 {name=l71 lab=VDD}
T {2 PMOS units of 5 uA} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MOCS2 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l72 lab=out_s2}
C {lab_pin.sym} 580 400 0 0 {name=l73 lab=vbpc}
C {lab_pin.sym} 620 430 0 1 {name=l74 lab=IB_S2}
C {lab_pin.sym} 620 400 0 1 {name=l75 lab=VDD}
T {output cascode} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MOS3 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 920 430 0 1 {name=l78 lab=out_s3}
C {lab_pin.sym} 920 400 0 1 {name=l79 lab=VDD}
T {2 PMOS units of 5 uA} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MOCS3 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l80 lab=out_s3}
C {lab_pin.sym} 1180 400 0 0 {name=l81 lab=vbpc}
C {lab_pin.sym} 1220 430 0 1 {name=l82 lab=IB_S3}
C {lab_pin.sym} 1220 400 0 1 {name=l83 lab=VDD}
T {output cascode} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MOS4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 1520 430 0 1 {name=l86 lab=out_s4}
C {lab_pin.sym} 1520 400 0 1 {name=l87 lab=VDD}
T {1 PMOS units of 5 uA} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MOCS4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l88 lab=out_s4}
C {lab_pin.sym} 1780 400 0 0 {name=l89 lab=vbpc}
C {lab_pin.sym} 1820 430 0 1 {name=l90 lab=IB_S4}
C {lab_pin.sym} 1820 400 0 1 {name=l91 lab=VDD}
T {output cascode} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MOS5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 2080 400 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 2120 430 0 1 {name=l94 lab=out_s5}
C {lab_pin.sym} 2120 400 0 1 {name=l95 lab=VDD}
T {1 PMOS units of 5 uA} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MOCS5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l96 lab=out_s5}
C {lab_pin.sym} -20 600 0 0 {name=l97 lab=vbpc}
C {lab_pin.sym} 20 630 0 1 {name=l98 lab=IB_S5}
C {lab_pin.sym} 20 600 0 1 {name=l99 lab=VDD}
T {output cascode} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MOS6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 320 630 0 1 {name=l102 lab=out_s6}
C {lab_pin.sym} 320 600 0 1 {name=l103 lab=VDD}
T {1 PMOS units of 5 uA} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MOCS6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l104 lab=out_s6}
C {lab_pin.sym} 580 600 0 0 {name=l105 lab=vbpc}
C {lab_pin.sym} 620 630 0 1 {name=l106 lab=IB_S6}
C {lab_pin.sym} 620 600 0 1 {name=l107 lab=VDD}
T {output cascode} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MOS7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 920 630 0 1 {name=l110 lab=out_s7}
C {lab_pin.sym} 920 600 0 1 {name=l111 lab=VDD}
T {1 PMOS units of 5 uA} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MOCS7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l112 lab=out_s7}
C {lab_pin.sym} 1180 600 0 0 {name=l113 lab=vbpc}
C {lab_pin.sym} 1220 630 0 1 {name=l114 lab=IB_S7}
C {lab_pin.sym} 1220 600 0 1 {name=l115 lab=VDD}
T {output cascode} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 600 0 0 {name=RD1 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 1 {name=l116 lab=VREFP}
C {lab_pin.sym} 1500 630 0 1 {name=l117 lab=midpoint}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=VSS}
T {matched pair, about 2 uA from the references} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 600 0 0 {name=RD2 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 1 {name=l119 lab=midpoint}
C {lab_pin.sym} 1800 630 0 1 {name=l120 lab=divider_low}
C {lab_pin.sym} 1780 600 0 0 {name=l121 lab=VSS}
T {matches RD1} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MDS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l122 lab=divider_low}
C {lab_pin.sym} 2080 600 0 0 {name=l123 lab=pd_b}
C {lab_pin.sym} 2120 630 0 1 {name=l124 lab=VREFN}
C {lab_pin.sym} 2120 600 0 1 {name=l125 lab=VSS}
T {divider cut-off, 1 kOhm against 400 kOhm} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MBT L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l126 lab=buffer_tail}
C {lab_pin.sym} -20 800 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l129 lab=VSS}
T {four units, 40 uA tail for gm against the 1 uA load} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MBI1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l130 lab=buffer_mirror}
C {lab_pin.sym} 280 800 0 0 {name=l131 lab=midpoint}
C {lab_pin.sym} 320 830 0 1 {name=l132 lab=buffer_tail}
C {lab_pin.sym} 320 800 0 1 {name=l133 lab=VSS}
T {LVT pair leaves headroom for the tail} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MBI2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l134 lab=VCM}
C {lab_pin.sym} 580 800 0 0 {name=l135 lab=VCM}
C {lab_pin.sym} 620 830 0 1 {name=l136 lab=buffer_tail}
C {lab_pin.sym} 620 800 0 1 {name=l137 lab=VSS}
T {matches MBI1} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=MBLA L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l139 lab=buffer_mirror}
C {lab_pin.sym} 920 830 0 1 {name=l140 lab=buffer_mirror}
C {lab_pin.sym} 920 800 0 1 {name=l141 lab=VDD}
T {LVT diode sits near VCM, so the pair drains match} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MBLB L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l143 lab=buffer_mirror}
C {lab_pin.sym} 1220 830 0 1 {name=l144 lab=VCM}
C {lab_pin.sym} 1220 800 0 1 {name=l145 lab=VDD}
T {matches MBLA} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CDEC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l146 lab=VCM}
C {lab_pin.sym} 1500 830 0 0 {name=l147 lab=VSS}
T {VCM decoupling, about 10 pF, dominant pole} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPR L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l149 lab=vbp}
C {lab_pin.sym} 1820 830 0 1 {name=l150 lab=ramp}
C {lab_pin.sym} 1820 800 0 1 {name=l151 lab=VDD}
T {quarter unit charges the preset ramp} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=CRAMP model=cap_mim_m3_1 W=30.75 L=30.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l152 lab=ramp}
C {lab_pin.sym} 2100 830 0 0 {name=l153 lab=VSS}
T {sets the preset time with MPR, 30.75 um with the drain of MRR} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MRR L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l154 lab=ramp}
C {lab_pin.sym} -20 1000 0 0 {name=l155 lab=PD}
C {lab_pin.sym} 20 1030 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l157 lab=VSS}
T {empties the 1.9 pF ramp within 1 ns of PD, so a short pulse still presets} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MIRN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l158 lab=pre_1}
C {lab_pin.sym} 280 1000 0 0 {name=l159 lab=ramp}
C {lab_pin.sym} 320 1030 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l161 lab=VSS}
T {long L limits crowbar current on the slow ramp} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MIRP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l163 lab=ramp}
C {lab_pin.sym} 620 1030 0 1 {name=l164 lab=pre_1}
C {lab_pin.sym} 620 1000 0 1 {name=l165 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l166 lab=pre_2}
C {lab_pin.sym} 880 1000 0 0 {name=l167 lab=pre_1}
C {lab_pin.sym} 920 1030 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l169 lab=VSS}
T {minimum inverter} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l171 lab=pre_1}
C {lab_pin.sym} 1220 1030 0 1 {name=l172 lab=pre_2}
C {lab_pin.sym} 1220 1000 0 1 {name=l173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MI3N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l174 lab=PRE}
C {lab_pin.sym} 1480 1000 0 0 {name=l175 lab=pre_2}
C {lab_pin.sym} 1520 1030 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l177 lab=VSS}
T {drives the CMFB presets of eight op-amps} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MI3P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l179 lab=pre_2}
C {lab_pin.sym} 1820 1030 0 1 {name=l180 lab=PRE}
C {lab_pin.sym} 1820 1000 0 1 {name=l181 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MIPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l182 lab=pd_b}
C {lab_pin.sym} 2080 1000 0 0 {name=l183 lab=PD}
C {lab_pin.sym} 2120 1030 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 2120 1000 0 1 {name=l185 lab=VSS}
T {minimum inverter} 2140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MIPP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l187 lab=PD}
C {lab_pin.sym} 20 1230 0 1 {name=l188 lab=pd_b}
C {lab_pin.sym} 20 1200 0 1 {name=l189 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MCP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 280 1200 0 0 {name=l191 lab=pd_b}
C {lab_pin.sym} 320 1230 0 1 {name=l192 lab=vbp}
C {lab_pin.sym} 320 1200 0 1 {name=l193 lab=VDD}
T {power-down clamp} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MCP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l195 lab=pd_b}
C {lab_pin.sym} 620 1230 0 1 {name=l196 lab=vbpc}
C {lab_pin.sym} 620 1200 0 1 {name=l197 lab=VDD}
T {power-down clamp} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MCP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 880 1200 0 0 {name=l199 lab=pd_b}
C {lab_pin.sym} 920 1230 0 1 {name=l200 lab=buffer_mirror}
C {lab_pin.sym} 920 1200 0 1 {name=l201 lab=VDD}
T {power-down clamp} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MCN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l202 lab=vbn}
C {lab_pin.sym} 1180 1200 0 0 {name=l203 lab=PD}
C {lab_pin.sym} 1220 1230 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l205 lab=VSS}
T {power-down clamp} 1240 1140 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1500 1170 0 0 {name=l206 lab=vbp}
C {lab_pin.sym} 1500 1230 0 0 {name=l207 lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1800 1170 0 0 {name=l208 lab=vbpc}
C {lab_pin.sym} 1800 1230 0 0 {name=l209 lab=VSS}
C {capa.sym} 2100 1200 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 2100 1170 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 2100 1230 0 0 {name=l211 lab=VSS}
C {capa.sym} 0 1400 0 0 {name=CW4 m=1 value=50f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 0 1370 0 0 {name=l212 lab=PRE}
C {lab_pin.sym} 0 1430 0 0 {name=l213 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=CW5 m=1 value=20f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 300 1370 0 0 {name=l214 lab=IB_FRONT}
C {lab_pin.sym} 300 1430 0 0 {name=l215 lab=VSS}
C {capa.sym} 600 1400 0 0 {name=CW6 m=1 value=20f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 600 1370 0 0 {name=l216 lab=IB_S2}
C {lab_pin.sym} 600 1430 0 0 {name=l217 lab=VSS}
C {capa.sym} 900 1400 0 0 {name=CW7 m=1 value=30f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 900 1370 0 0 {name=l218 lab=IB_S3}
C {lab_pin.sym} 900 1430 0 0 {name=l219 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=CW8 m=1 value=40f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1200 1370 0 0 {name=l220 lab=IB_S4}
C {lab_pin.sym} 1200 1430 0 0 {name=l221 lab=VSS}
C {capa.sym} 1500 1400 0 0 {name=CW9 m=1 value=50f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1500 1370 0 0 {name=l222 lab=IB_S5}
C {lab_pin.sym} 1500 1430 0 0 {name=l223 lab=VSS}
C {capa.sym} 1800 1400 0 0 {name=CW10 m=1 value=60f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1800 1370 0 0 {name=l224 lab=IB_S6}
C {lab_pin.sym} 1800 1430 0 0 {name=l225 lab=VSS}
C {capa.sym} 2100 1400 0 0 {name=CW11 m=1 value=70f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 2100 1370 0 0 {name=l226 lab=IB_S7}
C {lab_pin.sym} 2100 1430 0 0 {name=l227 lab=VSS}
