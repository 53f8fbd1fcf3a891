Sicapo stage-1 MDAC gain error and offset under mismatch, loaded by stage 2

.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/stdcells.spice

* Sample n is taken on the falling clock edge at n x 100 ns, and power-down is released at
* 20 ns. The four samples from 1.2 us take 0, -0.1 V, +0.1 V and 0 again, and the input
* moves 10 ns after each edge, while stage 1 amplifies. The flash is left out and the
* digit is held at 0, the one that the flash gives for these levels, so the residue is four
* times the input, whatever the comparators' own offsets.
.param period=100n level=0.1 first=1.2u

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

VINP inp_source 0 pwl(0 0.9 {first+10n} 0.9 {first+11n} {0.9-level/2} {first+110n} {0.9-level/2}
+ {first+111n} {0.9+level/2} {first+210n} {0.9+level/2} {first+211n} 0.9)
VINN inn_source 0 pwl(0 0.9 {first+10n} 0.9 {first+11n} {0.9+level/2} {first+110n} {0.9+level/2}
+ {first+111n} {0.9-level/2} {first+210n} {0.9-level/2} {first+211n} 0.9)
RINP inp_source inp 25
RINN inn_source inn 25

VCLK clk_source 0 pulse(0 {vddd} 50n 100p 100p 49.9n {period})
RCLK clk_source clk 50
VPD pd_source 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
RPD pd_source pd 50

XCLOCK clk pd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 clkl vddd vssd clock_gen
XBIAS pd vrefp vrefn vcm pre ibf ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias
XFRONT inp inn o1p o1n vrefp vrefn vcm ibf ph1 ph1b ph1e ph2 ph2b
+ c1p c1n c1pb c1nb c2p c2n c2pb c2nb c3p c3n c3pb c3nb
+ c4p c4n c4pb c4nb c5p c5n c5pb c5nb c6p c6n c6pb c6nb
+ pre pd vdda vssa front_mdac
XS2 o1p o1n o2p o2n vrefp vrefn vcm ib2 ph2 ph2b ph2e ph1 ph1b lat1 pre pd q2h q2l vdda vssa stage_cell side=9.85

* digit 0, with the three comparators below the zero band high and the three above low
* Kit cells driven by the latch clock stand in the place of the comparator outputs, which
* rise after the latch clock and return low with it.
XDECIDE lat2 vssd vssd vddd vddd decided sky130_fd_sc_hd__buf_2
XDECIDEB lat2 vssd vssd vddd vddd decided_b sky130_fd_sc_hd__inv_2
RC1P decided c1p 1
RC1N vssd c1n 1
RC1PB decided_b c1pb 1
RC1NB vddd c1nb 1
RC2P decided c2p 1
RC2N vssd c2n 1
RC2PB decided_b c2pb 1
RC2NB vddd c2nb 1
RC3P decided c3p 1
RC3N vssd c3n 1
RC3PB decided_b c3pb 1
RC3NB vddd c3nb 1
RC4P vssd c4p 1
RC4N decided c4n 1
RC4PB vddd c4pb 1
RC4NB decided_b c4nb 1
RC5P vssd c5p 1
RC5N decided c5n 1
RC5PB vddd c5pb 1
RC5NB decided_b c5nb 1
RC6P vssd c6p 1
RC6N decided c6n 1
RC6PB vddd c6pb 1
RC6NB decided_b c6nb 1

* stage 2's idle bias outputs end in diodes like the op-amps' inputs
XMD3 ib3 ib3 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 ib4 ib4 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 ib5 ib5 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 ib7 ib7 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option klu reltol=1e-3
.tran 0.1n {first+370n} 0 2n

.control
set num_threads=1
save v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(o1p) v(o1n)
run
rusage time
wrdata mdac.dat v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(o1p) v(o1n)
.endc
.end
