Sicapo converter, 16-sample coherent sine at 3/16 of the clock

.include $ROOT/spice/sicapo.spice
.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/flash_back.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/logic/sicapo_ctrl_xspice.spice
.include $ROOT/build/stdcells.spice

* The clock falls, and phase 1 samples, at 100 ns + n x 100 ns. Power-down is released
* at 100 ns, as a user would start the converter, so the op-amps' CMFB capacitors start
* from their presets. The record is samples 12 to 27, after the wake-up, and the sine is
* at 0.22 rad on the clock edge of sample 12.
.param period=100n
.param fin={3/(16*period)}
.param amplitude={0.8*pow(10, -1/20)/2}
.param first_sample={100n + 12*period}
.param phase={0.22 - 2*3.14159265358979*fin*first_sample}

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
VPD pd 0 pulse({vddd} 0 100n 100p 100p 1 2)

XDUT inp inn vrefp vrefn vcm clk pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dv vdda vssa vddd vssd sicapo

* xtrtol lifts the tighter truncation limit that ngspice sets for XSPICE devices, which
* only the digital logic uses. Bypass takes a fifth off the run and moved the code error by
* 0.001 LSB, but the residue benches run without it, because it moved their error by 0.07 mV.
.option klu reltol=1e-3 xtrtol=7 bypass=1

.tran 0.1n 3.3u 0 2n

.control
set num_threads=1
save v(inp_source) v(inn_source) v(clk) v(xdut.ph1e)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ i(vdda) i(vddd) i(vrefp) i(vrefn) v(vdda_source) v(vddd_source) v(vrefp_source) v(vrefn_source)
run

* power over whole conversions of the record
let supply_power = -(v(vdda_source)*i(vdda) + v(vddd_source)*i(vddd) + v(vrefp_source)*i(vrefp) + v(vrefn_source)*i(vrefn))
meas tran power_average avg supply_power from=1200n to=2800n
let power_mw = power_average*1e3
echo "power_mw = $&power_mw"

wrdata converter.dat v(inp_source) v(inn_source) v(xdut.ph1e)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage time
.endc
.end
