* last flash with three comparators at -0.4, 0 and 0.4 V differential, built like a stage cell's

.subckt flash_back VIP VIN VREFP VREFN VCM PS PSB PSE PA PAB LAT Q1 Q2 Q3 VDD VSS

* sampling plates
* 1 um and 2 um give 0.03 ns on 65 fF
* low threshold, because a standard device near mid-supply is off at ss_cold
XMCPN VIP PS FP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPP VIP PSB FP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNN VIN PS FN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP VIN PSB FN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate short for the decision
* 2 um and 4 um, as in the stage cell
XMCSN FP PA FN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCSP FP PAB FN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XTHR RISEP FALLP VREFP VREFN PS PSB PA PAB VDD VSS threshold_drive

* The zero threshold keeps its threshold plates still on VREFN, so all three load alike.
X1 FP FN FALLP RISEP VCM PSE LAT DP1 DN1 DPB1 DNB1 Q1 VDD VSS stage_slice ratio=2
X2 FP FN VREFN VREFN VCM PSE LAT DP2 DN2 DPB2 DNB2 Q2 VDD VSS stage_slice ratio=2
X3 FP FN RISEP FALLP VCM PSE LAT DP3 DN3 DPB3 DNB3 Q3 VDD VSS stage_slice ratio=2

.ends flash_back
