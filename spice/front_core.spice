* stage-1 MDAC core with four 250 fF units a side and a flip-around gain of 4
* The bottom plates are driven by the bootstrapped switches of front_mdac while phase 1
* samples, and by the DAC while phase 2 amplifies. Comparator k of the flash sits at
* threshold (2k - 7) x 0.1 V.
* The core is drawn by layout/front_core.tcl, and its wiring comes from extraction.

.subckt front_core BFP B1P B2P B3P BFN B1N B2N B3N OUTP OUTN VREFP VREFN VCM IBIAS
+ PH1 PH1B PH1E PH2 PH2B
+ C1P C1N C1PB C1NB C2P C2N C2PB C2NB C3P C3N C3PB C3NB
+ C4P C4N C4PB C4NB C5P C5N C5PB C5NB C6P C6N C6PB C6NB
+ PRE PD VDD VSS

* capacitor array, top plates on the summing nodes
* 11 um square units of 250 fF, for kT/C of the stage and 0.04% matching
XCFP SP BFP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC1P SP B1P sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC2P SP B2P sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC3P SP B3P sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFN SN BFN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC1N SN B1N sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC2N SN B2N sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC3N SN B3N sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* top-plate switches, opened first by the early phase
* The moving input drives 1 pF of sampling current through these switches, and their
* resistance times that capacitance delays the sample. At ss_cold a switch with its source
* at VCM has little overdrive even with a low threshold, so 60 um keeps the delay near
* 0.2 ns there.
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
