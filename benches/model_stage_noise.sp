Sicapo model characterisation, noise of the stage cells' amplify networks

* unit capacitor sides of the stage cells, written into the run folder by
* scripts/model_parameters.py from the top level
.include model_timing.spice

* the kit's MIM constants at this corner, for kT/C and for the capacitor mismatch
.csparam mim_area_cap={sw_cap_mim_ca}
.csparam mim_side_bias={sw_cap_mim_dw}
.csparam mim_mismatch={sw_mm_cmim}

VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
RSSA vssa 0 1
* VREFP also serves as the noise analyses' input, which must have an AC value.
VREFP vrefp_source 0 dc 1.3 ac 1
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 0.5
RREFN vrefn_source vrefn 1
VPD pd_source 0 0
RPD pd_source pd 50

XBIAS pd vrefp vrefn vcm pre ibf ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias

* The reference has a second, zero-current operating point, and its start-up acts only in
* a transient. 10 Gohm from the supply to its NMOS diode keeps the operating point off
* that branch.
RSTART vdda xbias.vbn 1e10
.include $ROOT/benches/reference_start.spice

* Each stage is built from its op-amp and the kit's capacitors, as the stage-loop bench
* builds it, because a stage cell's DAC follows its comparators, which hold no decision at
* an operating point. The summing node carries the cell's wiring and switch junctions, and
* the output the next stage's sampling capacitors, its comparator plates and the CMFB
* capacitors. The nodes that hold charge only are set for the operating point through
* 1e15 H, a short at DC that is open and silent from 1 Hz up: each summing node to its
* output, and the CMFB node to the level that the refresh leaves, OUTcm - CTRL = VCM - IBIAS.
.subckt amplify_network vdd vcm ibias outp outn unit_side=9.85 next_side=9.85
xamp inp inn outp outn vcm ibias vdd 0 0 0 vdd 0 ota_stage
xcf_p outp inp sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side}
xcf_n outn inn sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side}
xcs_p inp 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side}
xcs_n inn 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side}
csum_p inp 0 100f
csum_n inn 0 100f
xnext_p outp 0 sky130_fd_pr__cap_mim_m3_1 W={next_side} L={next_side}
xnext_n outn 0 sky130_fd_pr__cap_mim_m3_1 W={next_side} L={next_side}
cextra_p outp 0 170f
cextra_n outn 0 170f
lhold_p outp inp 1e15
lhold_n outn inn 1e15
bhold cmfb 0 v = v(ibias) + 0.5*(v(outp) + v(outn)) - v(vcm)
lhold cmfb xamp.ctrl 1e15
.ends amplify_network

* at full bias with 200 fF units, and at half bias with 100 fF units
* A stage of 200 fF units drives stage 4, whose two 100 fF units of a side make 200 fF, as
* do those of a stage of 100 fF units driving the next.
XSTAGE vdda vcm ib3 o3p o3n amplify_network unit_side={stage_side} next_side={stage_side}
XHALF vdda vcm ib4 o4p o4n amplify_network unit_side={half_side} next_side={stage_side}

* One of the kit's poly resistors, as the bias cell and ota_front use, charges 1 pF, and
* must show kT/C in the noise analysis.
VPOLY poly_source 0 dc 0 ac 1
XPOLY poly_source poly 0 sky130_fd_pr__res_high_po_0p35 L=23
CPOLY poly 0 1p

* idle bias outputs end in diodes like the op-amps' inputs
XMDF ibf ibf vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 ib2 ib2 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 ib5 ib5 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 ib7 ib7 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* KLU breaks .noise.
.option sparse
.nodeset v(o3p)=0.9 v(o3n)=0.9 v(o4p)=0.9 v(o4n)=0.9

.control
set num_threads=1

* The amplify phase passes the loop's whole band, so the output noise is integrated from
* 1 kHz, below the lowest bin of a 4096-point record at 10 MS/s, to 10 GHz, where the
* closed loop has rolled off by decades.
noise v(o3p,o3n) vrefp dec 10 1k 10g
let total = onoise_total
echo "stage_output_noise $&total"
noise v(o4p,o4n) vrefp dec 10 1k 10g
let total = onoise_total
echo "half_output_noise $&total"
noise v(poly) vpoly dec 10 1k 10g
let total = onoise_total
echo "poly_output_noise $&total"

echo "mim_area_cap $&mim_area_cap"
echo "mim_side_bias $&mim_side_bias"
echo "mim_mismatch $&mim_mismatch"
rusage time
.endc
.end
