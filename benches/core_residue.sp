Sicapo front MDAC core residue, loaded by stage 2, with the digits fed from the bench

.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/front_core.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/build/netlist/boot_switch.spice
.include $ROOT/build/netlist/ota_stage.spice
.include $ROOT/build/netlist/comparator.spice
.include $ROOT/build/netlist/bias.spice

* Sample n is taken as PH1E falls at n x 100 ns. The input moves 10 ns after each
* sampling edge, and samples 13 to 26 are the levels 12.5 mV inside both ends of each
* digit's range, each followed by its mirror. The digits of each sample arrive 1 ns into
* its amplify phase and clear as the phase ends.
.param period=100n

VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
RSSA vssa 0 1
VREFP vrefp_source 0 1.3
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 0.5
RREFN vrefn_source vrefn 1

* input levels and digits, written by scripts/core_residue_levels.py into the build folder
.include $ROOT/build/core_residue_input.spice
RINP inp_source inp 25
RINN inn_source inn 25

* phases as the clock generator makes them: PH1E opens 1 ns before PH1, and the phases
* do not overlap
VPH1E ph1e_source 0 pulse(0 {vddd} 50.8n 200p 200p 48.9n {period})
VPH1 ph1_source 0 pulse(0 {vddd} 50.8n 200p 200p 49.9n {period})
VPH1B ph1b_source 0 pulse({vddd} 0 50.8n 200p 200p 49.9n {period})
VPH2 ph2_source 0 pulse(0 {vddd} 1.8n 200p 200p 48n {period})
VPH2B ph2b_source 0 pulse({vddd} 0 1.8n 200p 200p 48n {period})
VPH2E ph2e_source 0 pulse(0 {vddd} 1.8n 200p 200p 47n {period})
VLAT1 lat1_source 0 pulse(0 {vddd} 51.3n 200p 200p 48.8n {period})
RPH1E ph1e_source ph1e 50
RPH1 ph1_source ph1 50
RPH1B ph1b_source ph1b 50
RPH2 ph2_source ph2 50
RPH2B ph2b_source ph2b 50
RPH2E ph2e_source ph2e 50
RLAT1 lat1_source lat1 50
VPD pd_source 0 pulse({vddd} 0 100n 100p 100p 1 2)
RPD pd_source pd 50

XBIAS pd vrefp vrefn vcm pre ibf ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias
XFRONT inp inn o1p o1n vrefp vrefn vcm ibf ph1 ph1b ph1e ph2 ph2b
+ c1p c1n c1pb c1nb c2p c2n c2pb c2nb c3p c3n c3pb c3nb
+ c4p c4n c4pb c4nb c5p c5n c5pb c5nb c6p c6n c6pb c6nb
+ pre pd vdda vssa front_mdac
XS2 o1p o1n o2p o2n vrefp vrefn vcm ib2 ph2 ph2b ph2e ph1 ph1b lat1 pre pd q2h q2l vdda vssa stage_cell side=9.85

* the other bias outputs end in diodes like the op-amps' inputs
XMD3 ib3 ib3 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 ib4 ib4 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 ib5 ib5 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 ib7 ib7 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option klu reltol=1e-3
.tran 0.1n 2.65u 0 2n

.control
set num_threads=1
save v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(o1p) v(o1n) v(vrefp) v(vrefn)
run
wrdata core_residue.dat v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(o1p) v(o1n) v(vrefp) v(vrefn)
rusage time
.endc
.end
