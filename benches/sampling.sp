Sicapo stage-1 sampling instants of the MDAC and the flash

.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/stdcells.spice

* Sample n is taken on the falling clock edge at 100 ns + n x 100 ns. The first samples
* are left to the wake-up, because VCM still moves the reset switches' resistance at
* ss_cold. Then a full-scale sine at half the clock rate passes through zero near two
* sampling edges, rising and falling, and through +0.5 V and -0.5 V, where the outer
* comparators decide, near two more, at the slope it has there. Each held value gives that
* network's sampling instant.
.param period=100n
.param warmup=8
.param amplitude=0.8
.param outer=0.5
.param sine_start={(warmup + 2)*period + 10n}
.param zero_edge={(warmup + 3)*period}
.param outer_edge={(warmup + 5)*period}
.param radian=0.0174532925199433
.param outer_degrees={asin(outer/amplitude)/radian}

* The MDAC samples about 0.4 ns after the clock edge. The sine crosses zero there, and
* passes +-0.5 V 3 ns later, so that it stands 61 mV inside at the instant. Two DC levels
* of that value, one of each sign, calibrate the MDAC's residue and the flash's plates.
* Because the outer comparator and the MDAC's digit decide there as on the sine, even for
* a plate isolated 1 ns early, the levels also take off the static errors of those
* decisions.
.param sampling_instant=0.4n
.param outer_margin=3n
.param outer_held={amplitude*sin((outer_degrees - 180*outer_margin/period)*radian)}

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

* Each sine source holds its starting value until it starts, and the level source takes
* those values off. From its start, the second sine source meets one that cancels the first.
.param zero_start={sine_start}
.param rise_start={sine_start + 2*period}
.param zero_phase={-180*(zero_edge + sampling_instant - zero_start)/period}
.param zero_end_phase={zero_phase + 180*(rise_start - zero_start)/period}
.param rise_phase={outer_degrees - 180*(outer_edge + sampling_instant + outer_margin - rise_start)/period}
.param zero_held={amplitude*sin(zero_phase*radian)}
.param zero_end_held={-amplitude*sin(zero_end_phase*radian)}
.param rise_held={amplitude*sin(rise_phase*radian)}
.param after_zero={zero_end_held + rise_held}
.param before={zero_held + after_zero}

* differential input, moving 10 ns after a sampling edge
VLEVEL input input_zero pwl(0 {-before} {warmup*period + 10n} {-before}
+ {warmup*period + 12n} {-before + outer_held} {(warmup + 1)*period + 10n} {-before + outer_held}
+ {(warmup + 1)*period + 12n} {-before - outer_held} {zero_start} {-before - outer_held}
+ {zero_start + 2n} {-after_zero} {rise_start} {-after_zero} {rise_start + 2n} 0)
VZERO input_zero input_zero_end sin(0 {amplitude} {1/(2*period)} {zero_start} 0 {zero_phase})
VZEROEND input_zero_end input_rise sin(0 {-amplitude} {1/(2*period)} {rise_start} 0 {zero_end_phase})
VRISE input_rise 0 sin(0 {amplitude} {1/(2*period)} {rise_start} 0 {rise_phase})

* input driver, 25 ohm a side
EINP inp_half 0 input 0 0.5
VINP inp_source inp_half 0.9
EINN inn_half 0 input 0 -0.5
VINN inn_source inn_half 0.9
RINP inp_source inp 25
RINN inn_source inn 25

* clock through 50 ohm with 100 ps edges, high first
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

.option klu reltol=1e-3
.tran 0.1n {(warmup + 6)*period + 60n} 0 2n

.control
set num_threads=1
save v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(o1p) v(o1n)
+ v(xflash.xs1.tn) v(xflash.xs1.tp) v(xflash.xs2.tn) v(xflash.xs2.tp) v(xflash.xs3.tn) v(xflash.xs3.tp)
+ v(xflash.xs4.tn) v(xflash.xs4.tp) v(xflash.xs5.tn) v(xflash.xs5.tp) v(xflash.xs6.tn) v(xflash.xs6.tp)
run
wrdata sampling.dat v(inp_source) v(inn_source) v(ph1e) v(ph2e) v(o1p) v(o1n)
+ v(xflash.xs1.tn) v(xflash.xs1.tp) v(xflash.xs2.tn) v(xflash.xs2.tp) v(xflash.xs3.tn) v(xflash.xs3.tp)
+ v(xflash.xs4.tn) v(xflash.xs4.tp) v(xflash.xs5.tn) v(xflash.xs5.tp) v(xflash.xs6.tn) v(xflash.xs6.tp)
rusage time
.endc
.end
