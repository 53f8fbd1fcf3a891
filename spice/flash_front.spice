.subckt flash_front INP INN VREFP VREFN VCM PH1 PH1B PH1E PH2 PH2B LAT2
+ C1P C1N C1PB C1NB C2P C2N C2PB C2NB C3P C3N C3PB C3NB
+ C4P C4N C4PB C4NB C5P C5N C5PB C5NB C6P C6N C6PB C6NB
+ Q1 Q2 Q3 Q4 Q5 Q6 PD VDD VSS

* input switches
* Each sees about 250 fF, as each bootstrapped switch of the MDAC does.
XBP INP FP PH1 PH1B PD VDD VSS boot_switch
XBN INN FN PH1 PH1B PD VDD VSS boot_switch

* sampling plates shorted together for the decision
* The short must also hold the plates together while the comparators far from their
* thresholds fire, because each kicks one plate through its input pair and the comparator at
* its threshold is still deciding. The plates end near 0.8 V, where both devices are weak at
* ss_cold, hence 64 um and 96 um.
XMSN FP PH2 FN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMSP FP PH2B FN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

* threshold plates, the positive thresholds rising on the p side
* 1 um and 2 um while sampling, when the plates have the whole phase
XMRPN RISEP PH1 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFPP FALLP PH1B VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Each plate carries 18 units, 62 fF with its junctions at ss_cold, and must move by the
* reference difference to within 1 mV before the latch fires, 1.1 ns into phase 2 there, and
* then hold against the comparators' kick. 48 um and 12 um
XMRPP RISEP PH2B VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMFPN FALLP PH2 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* comparators at -0.5, -0.3, -0.1, 0.1, 0.3 and 0.5 V
* Each reset width is tuned to its own plate, so that the plate's sampling instant is the
* MDAC's at every corner.
XS1 FP FN FALLP RISEP VCM PH1E LAT2 C1P C1N C1PB C1NB Q1 VDD VSS flash_slice units=5 reset_width=6.1
XS2 FP FN FALLP RISEP VCM PH1E LAT2 C2P C2N C2PB C2NB Q2 VDD VSS flash_slice units=3 reset_width=5.8
XS3 FP FN FALLP RISEP VCM PH1E LAT2 C3P C3N C3PB C3NB Q3 VDD VSS flash_slice units=1 reset_width=5.5
XS4 FP FN RISEP FALLP VCM PH1E LAT2 C4P C4N C4PB C4NB Q4 VDD VSS flash_slice units=1 reset_width=5.5
XS5 FP FN RISEP FALLP VCM PH1E LAT2 C5P C5N C5PB C5NB Q5 VDD VSS flash_slice units=3 reset_width=5.8
XS6 FP FN RISEP FALLP VCM PH1E LAT2 C6P C6N C6PB C6NB Q6 VDD VSS flash_slice units=5 reset_width=6.1

* estimated wiring of the shared sampling plates
CWFP FP VSS 40f
CWFN FN VSS 40f

.ends flash_front

* TP and TN are the top plates. The p-side plates subtract the input, so TN drives the
* comparator's positive input. The threshold is 2 x 0.8 V x units / 16.
.subckt flash_slice FP FN BP BN VCM PHE LAT DP DN DPB DNB Q VDD VSS units=1 reset_width=5.5

* 1 um square MIM units, the smallest the rules allow
* m keeps one line for each array, and mult gives its single mismatch draw the sigma of
* the array's whole area, as separate units would.
XCAP TP FP sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=16 mult=16
XCAN TN FN sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=16 mult=16
XCBP TP BP sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m={units} mult={units}
XCBN TN BN sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m={units} mult={units}

* top-plate reset, opened by the early phase
* Two low-threshold devices in series, each about as wide as a finger of the MDAC's
* summing-node switch, scale that switch to a plate of about 1/20 of its capacitance, so the
* plate samples when the summing node does at every corner. A single device of half the width
* has the same resistance at tt but lags the summing node by 0.35 ns at ss_cold, where a narrow
* device with its source at VCM is weaker still.
XMTP TP PHE TPM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W={reset_width} nf=1
+ ad={0.29*reset_width} as={0.29*reset_width} pd={2*reset_width+0.58} ps={2*reset_width+0.58}
XMTPS TPM PHE VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W={reset_width} nf=1
+ ad={0.29*reset_width} as={0.29*reset_width} pd={2*reset_width+0.58} ps={2*reset_width+0.58}
XMTN TN PHE TNM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W={reset_width} nf=1
+ ad={0.29*reset_width} as={0.29*reset_width} pd={2*reset_width+0.58} ps={2*reset_width+0.58}
XMTNS TNM PHE VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W={reset_width} nf=1
+ ad={0.29*reset_width} as={0.29*reset_width} pd={2*reset_width+0.58} ps={2*reset_width+0.58}

XCMP TN TP LAT DP DN DPB DNB Q QB VDD VSS comparator

* estimated wiring of the top plates
CWTP TP VSS 4f
CWTN TN VSS 4f

.ends flash_slice
