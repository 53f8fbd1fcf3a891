Sicapo comparator plates: top-plate reset after full-scale steps, threshold plates at the latch edge

.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/flash_back.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/stdcells.spice

* After the wake-up the clock runs at 45% duty for samples 9 to 12 and at 55% after them,
* so that phase 1 and then phase 2 are the shortest that the specification allows. The
* input alternates between +0.8 V and -0.8 V, moving 10 ns after each sampling edge, so
* every top plate starts its reset from a full-scale step.
.param period=100n
.param short_high={0.45*period}
.param long_high={0.55*period}
.param edge=100p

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

* input driver, 25 ohm a side, also standing in for stage 6 at the stage-7 cell
VINP inp_source 0 pulse(1.3 0.5 {period + 10n} 2n 2n {period - 2n} {2*period})
VINN inn_source 0 pulse(0.5 1.3 {period + 10n} 2n 2n {period - 2n} {2*period})
RINP inp_source inp 25
RINN inn_source inn 25
RS7P inp_source s7p 25
RS7N inn_source s7n 25

* clock through 50 ohm, falling at 100 ns + n x 100 ns
VCLK clk_source 0 pwl(0 0
+ {1*period - long_high} 0 {1*period - long_high + edge} {vddd} {1*period} {vddd} {1*period + edge} 0
+ {2*period - long_high} 0 {2*period - long_high + edge} {vddd} {2*period} {vddd} {2*period + edge} 0
+ {3*period - long_high} 0 {3*period - long_high + edge} {vddd} {3*period} {vddd} {3*period + edge} 0
+ {4*period - long_high} 0 {4*period - long_high + edge} {vddd} {4*period} {vddd} {4*period + edge} 0
+ {5*period - long_high} 0 {5*period - long_high + edge} {vddd} {5*period} {vddd} {5*period + edge} 0
+ {6*period - long_high} 0 {6*period - long_high + edge} {vddd} {6*period} {vddd} {6*period + edge} 0
+ {7*period - long_high} 0 {7*period - long_high + edge} {vddd} {7*period} {vddd} {7*period + edge} 0
+ {8*period - long_high} 0 {8*period - long_high + edge} {vddd} {8*period} {vddd} {8*period + edge} 0
+ {9*period - long_high} 0 {9*period - long_high + edge} {vddd} {9*period} {vddd} {9*period + edge} 0
+ {10*period - short_high} 0 {10*period - short_high + edge} {vddd} {10*period} {vddd} {10*period + edge} 0
+ {11*period - short_high} 0 {11*period - short_high + edge} {vddd} {11*period} {vddd} {11*period + edge} 0
+ {12*period - short_high} 0 {12*period - short_high + edge} {vddd} {12*period} {vddd} {12*period + edge} 0
+ {13*period - short_high} 0 {13*period - short_high + edge} {vddd} {13*period} {vddd} {13*period + edge} 0
+ {14*period - long_high} 0 {14*period - long_high + edge} {vddd} {14*period} {vddd} {14*period + edge} 0
+ {15*period - long_high} 0 {15*period - long_high + edge} {vddd} {15*period} {vddd} {15*period + edge} 0
+ {16*period - long_high} 0 {16*period - long_high + edge} {vddd} {16*period} {vddd} {16*period + edge} 0
+ {17*period - long_high} 0 {17*period - long_high + edge} {vddd} {17*period} {vddd} {17*period + edge} 0
+ {18*period - long_high} 0 {18*period - long_high + edge} {vddd} {18*period} {vddd} {18*period + edge} 0)
RCLK clk_source clk 50
VPD pd 0 pulse({vddd} 0 50n 100p 100p 1 2)

XCLOCK clk pd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 clkl vddd vssd clock_gen
XBIAS pd vrefp vrefn vcm pre ibf ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias

* stage-1 flash, loaded by the DAC switches of the front MDAC and their 250 fF units
XFLASH inp inn vrefp vrefn vcm ph1 ph1b ph1e ph2 ph2b lat2
+ c1p c1n c1pb c1nb c2p c2n c2pb c2nb c3p c3n c3pb c3nb
+ c4p c4n c4pb c4nb c5p c5n c5pb c5nb c6p c6n c6pb c6nb
+ q1 q2 q3 q4 q5 q6 pd vdda vssa flash_front
XDAC1 b1p b1n vrefp vrefn c4p c4n c4pb c4nb c3p c3n c3pb c3nb vdda vssa dac_switch
XDAC2 b2p b2n vrefp vrefn c5p c5n c5pb c5nb c2p c2n c2pb c2nb vdda vssa dac_switch
XDAC3 b3p b3n vrefp vrefn c6p c6n c6pb c6nb c1p c1n c1pb c1nb vdda vssa dac_switch
XC1P vcm b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC2P vcm b2p sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC3P vcm b3p sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC1N vcm b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC2N vcm b2n sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC3N vcm b3n sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* stage 7 and the last flash that it drives
XS7 s7p s7n o7p o7n vrefp vrefn vcm ib7 ph1 ph1b ph1e ph2 ph2b lat2 pre pd q7h q7l vdda vssa stage_cell side=6.92
XBACK o7p o7n vrefp vrefn vcm ph2 ph2b ph2e ph1 ph1b lat1 q8a q8b q8c vdda vssa flash_back

* idle bias outputs end in diodes like the op-amps' inputs
XMDF ibf ibf vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 ib2 ib2 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 ib3 ib3 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 ib4 ib4 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 ib5 ib5 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option klu reltol=1e-3
.tran 0.05n 1.85u 0 1n

.control
set num_threads=1
save v(vdda) v(pd) v(vcm) v(vrefp) v(vrefn) v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(ph1) v(ph2)
+ v(lat1) v(lat2) v(o7p) v(o7n)
+ v(xflash.risep) v(xflash.fallp) v(xflash.fp) v(xflash.fn)
+ v(xs7.xcomparators.risep) v(xs7.xcomparators.fallp) v(xs7.xcomparators.fp) v(xs7.xcomparators.fn)
+ v(xback.risep) v(xback.fallp) v(xback.fp) v(xback.fn)
+ v(xflash.xs1.tp) v(xflash.xs1.tn) v(xflash.xs2.tp) v(xflash.xs2.tn) v(xflash.xs3.tp) v(xflash.xs3.tn)
+ v(xflash.xs4.tp) v(xflash.xs4.tn) v(xflash.xs5.tp) v(xflash.xs5.tn) v(xflash.xs6.tp) v(xflash.xs6.tn)
+ v(xs7.xcomparators.xh.tp) v(xs7.xcomparators.xh.tn) v(xs7.xcomparators.xl.tp) v(xs7.xcomparators.xl.tn)
+ v(xback.x1.tp) v(xback.x1.tn) v(xback.x2.tp) v(xback.x2.tn) v(xback.x3.tp) v(xback.x3.tn)
run
wrdata plates.dat v(vdda) v(pd) v(vcm) v(vrefp) v(vrefn) v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(ph1) v(ph2)
+ v(lat1) v(lat2) v(o7p) v(o7n)
+ v(xflash.risep) v(xflash.fallp) v(xflash.fp) v(xflash.fn)
+ v(xs7.xcomparators.risep) v(xs7.xcomparators.fallp) v(xs7.xcomparators.fp) v(xs7.xcomparators.fn)
+ v(xback.risep) v(xback.fallp) v(xback.fp) v(xback.fn)
+ v(xflash.xs1.tp) v(xflash.xs1.tn) v(xflash.xs2.tp) v(xflash.xs2.tn) v(xflash.xs3.tp) v(xflash.xs3.tn)
+ v(xflash.xs4.tp) v(xflash.xs4.tn) v(xflash.xs5.tp) v(xflash.xs5.tn) v(xflash.xs6.tp) v(xflash.xs6.tn)
+ v(xs7.xcomparators.xh.tp) v(xs7.xcomparators.xh.tn) v(xs7.xcomparators.xl.tp) v(xs7.xcomparators.xl.tn)
+ v(xback.x1.tp) v(xback.x1.tn) v(xback.x2.tp) v(xback.x2.tn) v(xback.x3.tp) v(xback.x3.tn)
rusage time
.endc
.end
