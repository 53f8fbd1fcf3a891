.subckt front_core BFP B1P B2P B3P BFN B1N B2N B3N OUTP OUTN VREFP VREFN VCM IBIAS
+ PH1 PH1B PH1E PH2 PH2B
+ C1P C1N C1PB C1NB C2P C2N C2PB C2NB C3P C3N C3PB C3NB
+ C4P C4N C4PB C4NB C5P C5N C5PB C5NB C6P C6N C6PB C6NB
+ PRE PD VDD VSS

* capacitor array, top plates on the summing nodes
* Each 250 fF capacitor is two 11 um x 5.5 um parts placed point-symmetrically about the
* array's centre, so that its centroid sits there. The kit draws MIM mismatch per instance,
* so the parts are separate instances, and their total area keeps the 11 um square unit's
* kT/C for the stage and 0.04% matching.
XCFP_1 SP BFP sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XCFP_2 SP BFP sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC1P_1 SP B1P sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC1P_2 SP B1P sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC2P_1 SP B2P sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC2P_2 SP B2P sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC3P_1 SP B3P sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC3P_2 SP B3P sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XCFN_1 SN BFN sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XCFN_2 SN BFN sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC1N_1 SN B1N sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC1N_2 SN B1N sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC2N_1 SN B2N sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC2N_2 SN B2N sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC3N_1 SN B3N sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
XC3N_2 SN B3N sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5

* top-plate switches, opened first by the early phase
* 60 um keeps the delay of 1 pF of sampling current near 0.2 ns at ss_cold, where a low
* threshold at VCM still leaves little overdrive
XMTP SP PH1E VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMTN SN PH1E VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* feedback capacitors flip to the outputs
* 6 um and 12 um put 120 ohm in the feedback path, which keeps its pole above 1 GHz
XMFPN BFP PH2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFPP BFP PH2B OUTP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMFNN BFN PH2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFNP BFN PH2B OUTN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DAC, one unit pair for each threshold pair
XDAC1 B1P B1N VREFP VREFN C4P C4N C4PB C4NB C3P C3N C3PB C3NB VDD VSS dac_switch
XDAC2 B2P B2N VREFP VREFN C5P C5N C5PB C5NB C2P C2N C2PB C2NB VDD VSS dac_switch
XDAC3 B3P B3N VREFP VREFN C6P C6N C6PB C6NB C1P C1N C1PB C1NB VDD VSS dac_switch

* output reset while sampling
* 2 um and 4 um only remove the last residue, with 40 ns allowed
XMRN OUTP PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP OUTP PH1B OUTN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* op-amp, inverting from each input to the output of its own side
XOTA SP SN OUTP OUTN VCM IBIAS PH2 PH1 PRE PD VDD VSS ota_front

.ends front_core
