Sicapo model characterisation, stage-1 MDAC and two stage cells at real timing

.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/dac_switch.spice

* period, first sample and the unit sides of the stage cells, written into the run folder by
* scripts/model_parameters.py
.include model_timing.spice

* Stage 1 is the drawn core with a bootstrapped switch for each unit, and takes its digits
* from the bench 1 ns into its amplify phase, so the flash does not enter this run. Its
* residue passes to a stage cell at full bias with 200 fF units (XS2), which drives one at
* half bias with 100 fF units (XS3), loaded in turn by another (XS4), as stage 3 drives
* stage 4. XS2 and XS3 decide their own digits, and the input levels place their inputs
* clear of those thresholds.

VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
RSSA vssa 0 1
VREFP vrefp_source 0 1.3
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 0.5
RREFN vrefn_source vrefn 1

* input levels and stage-1 digits, and the transistors' capacitances on the summing nodes,
* read for kT/C, written into the run folder by the same script
.include model_residue_input.spice
.include model_summing_nodes.spice
RINP inp_source inp 25
RINN inn_source inn 25

.include $ROOT/benches/model_phases.spice

* The reference has a second, zero-current operating point, and its start-up acts only in
* a transient. 10 Gohm from the supply to its NMOS diode keeps the operating point off
* that branch.
RSTART vdda xbias.vbn 1e10
.include $ROOT/benches/reference_start.spice

XBIAS pd vrefp vrefn vcm pre ibf ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias
XFRONT inp inn o1p o1n vrefp vrefn vcm ibf ph1 ph1b ph1e ph2 ph2b
+ c1p c1n c1pb c1nb c2p c2n c2pb c2nb c3p c3n c3pb c3nb
+ c4p c4n c4pb c4nb c5p c5n c5pb c5nb c6p c6n c6pb c6nb
+ pre pd vdda vssa front_mdac
XS2 o1p o1n o2p o2n vrefp vrefn vcm ib2 ph2 ph2b ph2e ph1 ph1b lat1 pre pd q2h q2l vdda vssa stage_cell side={stage_side}
XS3 o2p o2n o3p o3n vrefp vrefn vcm ib4 ph1 ph1b ph1e ph2 ph2b lat2 pre pd q3h q3l vdda vssa stage_cell side={half_side}
XS4 o3p o3n o4p o4n vrefp vrefn vcm ib5 ph2 ph2b ph2e ph1 ph1b lat1 pre pd q4h q4l vdda vssa stage_cell side={half_side}

* idle bias outputs end in diodes like the op-amps' inputs
XMD3 ib3 ib3 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 ib7 ib7 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option klu reltol=1e-3
.tran 0.1n {stop_time} 0 2n

.control
set num_threads=1
save v(inp) v(inn) v(ph1e) v(ph2e) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n)
+ v(q2h) v(q2l) v(q3h) v(q3l)
run
wrdata model_residue.dat v(inp) v(inn) v(ph1e) v(ph2e) v(o1p) v(o1n) v(o2p) v(o2n)
+ v(o3p) v(o3n) v(q2h) v(q2l) v(q3h) v(q3l)
rusage time
.endc
.end
