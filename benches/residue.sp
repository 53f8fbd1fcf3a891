Sicapo stage-1 residue at the ends and middles of the digit ranges, and threshold probes

.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/stdcells.spice

* Sample n is taken on the falling clock edge at 100 ns + n x 100 ns, and the input
* moves 10 ns after that edge, while stage 1 amplifies. Power-down is released at 100 ns.
* From sample 12 the levels lie at both ends of every digit's range, 12.5 mV inside it,
* and at its middle, each followed by its mirror. The last 12 samples lie 5 mV below and
* above each threshold.
.param period=100n

VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
VDDD vddd_source 0 {vddd}
RDDD vddd_source vddd 1
RSSA vssa 0 1
RSSD vssd 0 1
VREFP vrefp_source 0 1.3
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 0.5
RREFN vrefn_source vrefn 1

* input levels and record length, written by scripts/residue_levels.py into the build folder
.include $ROOT/build/residue_input.spice
RINP inp_source inp 25
RINN inn_source inn 25

VCLK clk_source 0 pulse(0 {vddd} 50n 100p 100p 49.9n {period})
RCLK clk_source clk 50
VPD pd 0 pulse({vddd} 0 100n 100p 100p 1 2)

XCLOCK clk pd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 clkl vddd vssd clock_gen
XBIAS pd vrefp vrefn vcm pre ibf ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias
XFRONT inp inn o1p o1n vrefp vrefn vcm ibf ph1 ph1b ph1e ph2 ph2b
+ c1p c1n c1pb c1nb c2p c2n c2pb c2nb c3p c3n c3pb c3nb
+ c4p c4n c4pb c4nb c5p c5n c5pb c5nb c6p c6n c6pb c6nb
+ pre pd vdda vssa front_mdac
XFLASH inp inn vrefp vrefn vcm ph1 ph1b ph1e ph2 ph2b lat2
+ c1p c1n c1pb c1nb c2p c2n c2pb c2nb c3p c3n c3pb c3nb
+ c4p c4n c4pb c4nb c5p c5n c5pb c5nb c6p c6n c6pb c6nb
+ q1 q2 q3 q4 q5 q6 pd vdda vssa flash_front
XS2 o1p o1n o2p o2n vrefp vrefn vcm ib2 ph2 ph2b ph2e ph1 ph1b lat1 pre pd q2h q2l vdda vssa stage_cell side=9.85

* stage 2's idle bias outputs end in diodes like the op-amps' inputs
XMD3 ib3 ib3 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 ib4 ib4 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 ib5 ib5 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 ib7 ib7 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58


* KLU and the default tolerance keep the run within its CPU budget. The charge tolerance is
* tightened from its default of 10 fC, which on the comparators' femtofarad nodes let ngspice
* step 0.2 ns through a latch decision and decide inputs of 30 mV wrongly.
.option klu reltol=1e-3 chgtol=1e-15
.tran 0.1n {record_end} 0 2n

.control
set num_threads=1
save v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(o1p) v(o1n) v(vrefp) v(vrefn)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
run
wrdata residue.dat v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(o1p) v(o1n) v(vrefp) v(vrefn)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
rusage time
.endc
.end
