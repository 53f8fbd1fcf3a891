v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PHA}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PHR}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PRE}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode, unit finger of every NMOS mirror} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MT L=1 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {12 units, input pair tail} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=fold_p}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {input pair, only 12 um: the Miller charge on its gate-drain overlap sets the DC loop gain} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=fold_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {matches M1} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 L=1.5 W=240 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=fold_p}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {10 units of MPB1, regular threshold and long L for output resistance} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP2 L=1.5 W=240 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=fold_n}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {matches MP1} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPC1 L=1.5 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=fold_p}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
T {LVT cascode leaves headroom under the current sources} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MPC2 L=1.5 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=fold_n}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
T {matches MPC1} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNC1 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=sink_p}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
T {NMOS cascode} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNC2 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=sink_n}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=VSS}
T {matches MNC1} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=sink_p}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=ctrl}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=VSS}
T {CMFB-controlled sink, L=2 puts the NMOS half of the output resistance well above the PMOS half} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN2 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=sink_n}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=ctrl}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=VSS}
T {matches MN1} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l49 lab=vbp}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l52 lab=VSS}
T {one unit, feeds MPB1} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPB1 L=1.5 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=VDD}
T {one finger of MP1} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=vbpc}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 1820 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l60 lab=VSS}
T {one unit, feeds MPB2} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=MPB2 L=1.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 2120 230 0 1 {name=l63 lab=vbpc}
C {lab_pin.sym} 2120 200 0 1 {name=l64 lab=VDD}
T {weak diode leaves MP1 0.17 to 0.37 V, so MPC1 keeps 0.45 V at 1.71 V and 85 C} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPB3 L=1.5 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=vbnc}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
T {one finger of MP1} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNB3 L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l69 lab=vbnc}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 320 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l72 lab=VSS}
T {weak diode sets about 0.3 V across MN1} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=IBIAS}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=PD}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=VSS}
T {power-down clamp} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l77 lab=vbnc}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 920 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l80 lab=VSS}
T {power-down clamp} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l81 lab=ctrl}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=PD}
C {lab_pin.sym} 1220 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l84 lab=VSS}
T {power-down clamp} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=pd_b}
C {lab_pin.sym} 1520 430 0 1 {name=l87 lab=vbp}
C {lab_pin.sym} 1520 400 0 1 {name=l88 lab=VDD}
T {power-down clamp} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=pd_b}
C {lab_pin.sym} 1820 430 0 1 {name=l91 lab=vbpc}
C {lab_pin.sym} 1820 400 0 1 {name=l92 lab=VDD}
T {power-down clamp} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MIPDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l93 lab=pd_b}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 2120 430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=l96 lab=VSS}
T {minimum inverter} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIPDP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=PD}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=pd_b}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MIPHAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l101 lab=pha_b}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=PHA}
C {lab_pin.sym} 320 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l104 lab=VSS}
T {minimum inverter} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MIPHAP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=PHA}
C {lab_pin.sym} 620 630 0 1 {name=l107 lab=pha_b}
C {lab_pin.sym} 620 600 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MIPHRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l109 lab=phr_b}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=PHR}
C {lab_pin.sym} 920 630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l112 lab=VSS}
T {minimum inverter} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MIPHRP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=PHR}
C {lab_pin.sym} 1220 630 0 1 {name=l115 lab=phr_b}
C {lab_pin.sym} 1220 600 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MIPREN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l117 lab=pre_b}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=PRE}
C {lab_pin.sym} 1520 630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l120 lab=VSS}
T {minimum inverter} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MIPREP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=PRE}
C {lab_pin.sym} 1820 630 0 1 {name=l123 lab=pre_b}
C {lab_pin.sym} 1820 600 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CCp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l125 lab=OUTP}
C {lab_pin.sym} 2100 630 0 0 {name=l126 lab=ctrl}
T {CMFB hold capacitor} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CSp model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l127 lab=top_p}
C {lab_pin.sym} 0 830 0 0 {name=l128 lab=bottom_p}
T {CMFB sampling capacitor} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MSApN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l129 lab=top_p}
C {lab_pin.sym} 280 800 0 0 {name=l130 lab=PHA}
C {lab_pin.sym} 320 830 0 1 {name=l131 lab=OUTP}
C {lab_pin.sym} 320 800 0 1 {name=l132 lab=VSS}
T {amplify-phase switch} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MSApP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l133 lab=OUTP}
C {lab_pin.sym} 580 800 0 0 {name=l134 lab=pha_b}
C {lab_pin.sym} 620 830 0 1 {name=l135 lab=top_p}
C {lab_pin.sym} 620 800 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MSBp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l137 lab=bottom_p}
C {lab_pin.sym} 880 800 0 0 {name=l138 lab=PHA}
C {lab_pin.sym} 920 830 0 1 {name=l139 lab=ctrl}
C {lab_pin.sym} 920 800 0 1 {name=l140 lab=VSS}
T {amplify-phase switch} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MRApN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l141 lab=top_p}
C {lab_pin.sym} 1180 800 0 0 {name=l142 lab=PHR}
C {lab_pin.sym} 1220 830 0 1 {name=l143 lab=VCM}
C {lab_pin.sym} 1220 800 0 1 {name=l144 lab=VSS}
T {refresh switch} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MRApP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l145 lab=VCM}
C {lab_pin.sym} 1480 800 0 0 {name=l146 lab=phr_b}
C {lab_pin.sym} 1520 830 0 1 {name=l147 lab=top_p}
C {lab_pin.sym} 1520 800 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MRBp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l149 lab=bottom_p}
C {lab_pin.sym} 1780 800 0 0 {name=l150 lab=PHR}
C {lab_pin.sym} 1820 830 0 1 {name=l151 lab=IBIAS}
C {lab_pin.sym} 1820 800 0 1 {name=l152 lab=VSS}
T {refresh switch} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MPApN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l153 lab=OUTP}
C {lab_pin.sym} 2080 800 0 0 {name=l154 lab=PRE}
C {lab_pin.sym} 2120 830 0 1 {name=l155 lab=VCM}
C {lab_pin.sym} 2120 800 0 1 {name=l156 lab=VSS}
T {preset switch} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPApP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l157 lab=VCM}
C {lab_pin.sym} -20 1000 0 0 {name=l158 lab=pre_b}
C {lab_pin.sym} 20 1030 0 1 {name=l159 lab=OUTP}
C {lab_pin.sym} 20 1000 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CCn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l161 lab=OUTN}
C {lab_pin.sym} 300 1030 0 0 {name=l162 lab=ctrl}
T {CMFB hold capacitor} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CSn model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l163 lab=top_n}
C {lab_pin.sym} 600 1030 0 0 {name=l164 lab=bottom_n}
T {CMFB sampling capacitor} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSAnN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l165 lab=top_n}
C {lab_pin.sym} 880 1000 0 0 {name=l166 lab=PHA}
C {lab_pin.sym} 920 1030 0 1 {name=l167 lab=OUTN}
C {lab_pin.sym} 920 1000 0 1 {name=l168 lab=VSS}
T {amplify-phase switch} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MSAnP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l169 lab=OUTN}
C {lab_pin.sym} 1180 1000 0 0 {name=l170 lab=pha_b}
C {lab_pin.sym} 1220 1030 0 1 {name=l171 lab=top_n}
C {lab_pin.sym} 1220 1000 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MSBn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l173 lab=bottom_n}
C {lab_pin.sym} 1480 1000 0 0 {name=l174 lab=PHA}
C {lab_pin.sym} 1520 1030 0 1 {name=l175 lab=ctrl}
C {lab_pin.sym} 1520 1000 0 1 {name=l176 lab=VSS}
T {amplify-phase switch} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MRAnN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l177 lab=top_n}
C {lab_pin.sym} 1780 1000 0 0 {name=l178 lab=PHR}
C {lab_pin.sym} 1820 1030 0 1 {name=l179 lab=VCM}
C {lab_pin.sym} 1820 1000 0 1 {name=l180 lab=VSS}
T {refresh switch} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MRAnP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l181 lab=VCM}
C {lab_pin.sym} 2080 1000 0 0 {name=l182 lab=phr_b}
C {lab_pin.sym} 2120 1030 0 1 {name=l183 lab=top_n}
C {lab_pin.sym} 2120 1000 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MRBn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l185 lab=bottom_n}
C {lab_pin.sym} -20 1200 0 0 {name=l186 lab=PHR}
C {lab_pin.sym} 20 1230 0 1 {name=l187 lab=IBIAS}
C {lab_pin.sym} 20 1200 0 1 {name=l188 lab=VSS}
T {refresh switch} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MPAnN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l189 lab=OUTN}
C {lab_pin.sym} 280 1200 0 0 {name=l190 lab=PRE}
C {lab_pin.sym} 320 1230 0 1 {name=l191 lab=VCM}
C {lab_pin.sym} 320 1200 0 1 {name=l192 lab=VSS}
T {preset switch} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPAnP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l193 lab=VCM}
C {lab_pin.sym} 580 1200 0 0 {name=l194 lab=pre_b}
C {lab_pin.sym} 620 1230 0 1 {name=l195 lab=OUTN}
C {lab_pin.sym} 620 1200 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l197 lab=ctrl}
C {lab_pin.sym} 880 1200 0 0 {name=l198 lab=PRE}
C {lab_pin.sym} 920 1230 0 1 {name=l199 lab=IBIAS}
C {lab_pin.sym} 920 1200 0 1 {name=l200 lab=VSS}
T {preset switch} 940 1140 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1200 1170 0 0 {name=l201 lab=OUTP}
C {lab_pin.sym} 1200 1230 0 0 {name=l202 lab=VSS}
C {capa.sym} 1500 1200 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1500 1170 0 0 {name=l203 lab=OUTN}
C {lab_pin.sym} 1500 1230 0 0 {name=l204 lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1800 1170 0 0 {name=l205 lab=INP}
C {lab_pin.sym} 1800 1230 0 0 {name=l206 lab=VSS}
C {capa.sym} 2100 1200 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 2100 1170 0 0 {name=l207 lab=INN}
C {lab_pin.sym} 2100 1230 0 0 {name=l208 lab=VSS}
C {capa.sym} 0 1400 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 0 1370 0 0 {name=l209 lab=ctrl}
C {lab_pin.sym} 0 1430 0 0 {name=l210 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 300 1370 0 0 {name=l211 lab=IBIAS}
C {lab_pin.sym} 300 1430 0 0 {name=l212 lab=VSS}
