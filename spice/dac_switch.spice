* one capacitor pair of a flip-around DAC, driven by the comparators just above (high)
* and just below (low) the zero band

.subckt dac_switch BP BN VREFP VREFN HP HN HPB HNB LP LN LPB LNB VDD VSS

* positive digit
* 8 um gives about 400 ohm from 1.3 V, 0.1 ns into a 250 fF unit
XMP1 BP HPB VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 um gives about 300 ohm at 0.5 V
XMN1 BN HP VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* negative digit
* same sizes as the positive digit
XMN2 BP LN VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 BN LNB VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* zero digit
* Both plates sit near mid-supply here, so the short is a pair of series gates of each
* type, the NMOS of low threshold so that it still conducts at ss_cold.
* 4 um and 8 um give about 600 ohm for the pair, well inside the 0.5 ns the decision leaves
XMN3 BP HN SHORTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 SHORTN LP BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 BP HNB SHORTP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 SHORTP LPB BN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends dac_switch
