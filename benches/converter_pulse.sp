Sicapo converter after a short power-down pulse, sine at 3/16 of the clock

.include $ROOT/spice/sicapo.spice
.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/flash_back.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/logic/sicapo_ctrl_xspice.spice
.include $ROOT/build/stdcells.spice

* The clock falls, and phase 1 samples, at n x 100 ns. PD is released at 50 ns and pulsed
* high for 5 ns at 1.5 us, before DV has risen from the release. DV rises within 18 periods
* of the pulse's end, the first code read while DV is high is read within a period of that,
* and the record ends a period after the last of the samples' codes is read.
.param period=100n
.param release=50n pulse_start=1.5u pulse_width=5n
.param valid_edges=18 samples=16
.csparam samples={samples}
.param record_end={pulse_start + pulse_width + (valid_edges + samples + 1)*period}

* The sine is at 0.22 rad at time zero and so on every clock edge, and any 16 consecutive
* samples take the phases of the converter bench's record.
.param fin={3/(16*period)}
.param amplitude={0.8*pow(10, -1/20)/2}
.param phase=0.22

* supplies and references through 1 ohm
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

* input driver, 25 ohm a side
VINP inp_source 0 sin(0.9 {amplitude} {fin} 0 0 {phase*180/3.14159265358979})
RINP inp_source inp 25
VINN inn_source 0 sin(0.9 {-amplitude} {fin} 0 0 {phase*180/3.14159265358979})
RINN inn_source inn 25

* clock through 50 ohm with 100 ps edges, high first
VCLK clk_source 0 pulse(0 {vddd} 50n 100p 100p 49.9n {period})
RCLK clk_source clk 50
VPD pd 0 pwl(0 {vddd} {release} {vddd} {release + 100p} 0 {pulse_start} 0 {pulse_start + 100p} {vddd}
+ {pulse_start + pulse_width} {vddd} {pulse_start + pulse_width + 100p} 0)

XDUT inp inn vrefp vrefn vcm clk pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dv vdda vssa vddd vssd sicapo

* solver options as in the converter bench
.option klu reltol=1e-3 xtrtol=7 bypass=1

.tran 0.1n {record_end} 0 2n

.control
set num_threads=1
save v(inp_source) v(inn_source) v(xdut.ph1e) v(pd) v(dv)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
echo "samples = $&samples"
wrdata converter_pulse.dat v(inp_source) v(inn_source) v(xdut.ph1e) v(pd) v(dv)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage time
.endc
.end
