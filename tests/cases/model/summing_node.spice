* a stage-1 core with four units a side, a fringe to a unit's own bottom plate, a capacitor
* to the other side's plate, wiring, a top-plate switch and an op-amp input pair a level down
.subckt amplifier INP INN OUTP OUTN VSS
XMA OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=10 ad='int((nf+1)/2) * W/nf * 0.29'
XMB OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=10
Cwire INP VSS 3f
.ends amplifier

.subckt front_core BFP B1P B2P B3P BFN B1N B2N B3N OUTP OUTN VCM PH1E VSS
X1 sp BFP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X2 sp B1P sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X3 SP B2P sky130_fd_pr__cap_mim_m3_1 W=11 L=11
X4 B3P sp sky130_fd_pr__cap_mim_m3_1 l=10 w=12
X5 sn BFN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X6 sn B1N sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X7 sn B2N sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X8 sn B3N sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X9 sp PH1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
X10 VCM PH1E sn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
XOTA sp sn OUTP OUTN
+ VSS amplifier
Cw1 sp BFP 1.0e-14
Cw2 B1N sp 2f
Cw3 sp VSS 5e-14
Cw4 sn VSS 50f
.ends front_core
