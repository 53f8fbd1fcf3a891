.subckt stage_cell VIP VIN VOP VON VREFP VREFN VCM IBIAS PS PSB PSE PA PAB LAT PRE PD QH QL VDD VSS side=9.85

* input switches
* 3 um and 6 um give about 250 ohm, 0.05 ns on 200 fF
XMSSPN VIP PS BSP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSSPP VIP PSB BSP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSFPN VIP PS BFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSFPP VIP PSB BFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSSNN VIN PS BSN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSSNP VIN PSB BSN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSFNN VIN PS BFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSFNP VIN PSB BFN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sampling and feedback capacitors
* 9.85 um square gives 200 fF for stages 2 and 3, 6.92 um gives 100 fF after them
XCSP SP BSP sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XCFP SP BFP sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XCSN SN BSN sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XCFN SN BFN sky130_fd_pr__cap_mim_m3_1 W={side} L={side}

* top-plate switches, opened first by the early phase
* 4 um low-threshold devices give 0.2 ns on 0.5 pF and are still on at ss_cold, where a standard
* device with its source at VCM is not
XMTP SP PSE VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN SN PSE VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback capacitors flip to the outputs
* 4 um and 8 um put 180 ohm in the feedback path
XMFPN BFP PA VOP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFPP BFP PAB VOP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFNN BFN PA VON VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFNP BFN PAB VON VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC
XDAC BSP BSN VREFP VREFN HP HN HPB HNB LP LN LPB LNB VDD VSS dac_switch

* output reset while sampling
* 1 um and 2 um remove the last residue within the phase
XMRN VOP PS VON VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP VOP PSB VON VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* op-amp, inverting from each input to the output of its own side
XOTA SP SN VOP VON VCM IBIAS PA PS PRE PD VDD VSS ota_stage

* comparators at +0.2 V (high) and -0.2 V (low) with their own sampling plates
XCOMPARATORS VIP VIN VREFP VREFN VCM PS PSB PSE PA PAB LAT HP HN HPB HNB LP LN LPB LNB QH QL VDD VSS
+ stage_comparators

* estimated wiring
CWSP SP VSS 30f
CWSN SN VSS 30f
CWOP VOP VSS 50f
CWON VON VSS 50f

.ends stage_cell

.subckt stage_comparators VIP VIN VREFP VREFN VCM PS PSB PSE PA PAB LAT HP HN HPB HNB LP LN LPB LNB QH QL
+ VDD VSS

* comparator sampling plates
* 1 um and 2 um give 0.02 ns on 42 fF
XMCPN VIP PS FP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPP VIP PSB FP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNN VIN PS FN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP VIN PSB FN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate short for the decision
* 2 um and 4 um, because both plates end near mid-supply, where each device is weak at ss_cold
XMCSN FP PA FN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCSP FP PAB FN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold plates
XTHR RISEP FALLP VREFP VREFN PS PSB PA PAB VDD VSS threshold_drive

* high at +0.2 V, low at -0.2 V
XH FP FN RISEP FALLP VCM PSE LAT HP HN HPB HNB QH VDD VSS stage_slice
XL FP FN FALLP RISEP VCM PSE LAT LP LN LPB LNB QL VDD VSS stage_slice

.ends stage_comparators

* threshold plates, RISE going from VREFN to VREFP as the phase turns and FALL the other way
.subckt threshold_drive RISE FALL VREFP VREFN PS PSB PA PAB VDD VSS
* 1 um and 2 um, as they carry a few fF
XMRN RISE PS VREFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP RISE PAB VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP FALL PSB VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN FALL PA VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends threshold_drive

* The threshold is 2 x 0.8 V x ratio / 8, so 1 gives 0.2 V and 2 gives 0.4 V.
.subckt stage_slice FP FN BP BN VCM PSE LAT DP DN DPB DNB Q VDD VSS ratio=1

* 1 um square MIM units
* m keeps one line for each array, and mult gives its single mismatch draw the sigma of
* the array's whole area, as separate units would.
XCAP TP FP sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=8 mult=8
XCAN TN FN sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=8 mult=8
XCBP TP BP sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m={ratio} mult={ratio}
XCBN TN BN sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m={ratio} mult={ratio}

* top-plate reset
* 1.5 um low-threshold devices, because a plate kicked 0.6 V above VCM must return within the shortest
* phase at ss_cold, where the device's source sits at VCM and it is barely on
XMTP TP PSE VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTN TN PSE VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

XCMP TN TP LAT DP DN DPB DNB Q QB VDD VSS comparator

* estimated wiring of the top plates
CWTP TP VSS 4f
CWTN TN VSS 4f

.ends stage_slice
