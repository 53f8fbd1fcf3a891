Sicapo power-down current with the clock held high and then low

.include $ROOT/spice/sicapo.spice
.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/flash_back.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/logic/sicapo_ctrl_cells.spice
.include $ROOT/build/stdcells.spice

* The logic is the synthesised netlist of kit cells here. The converter runs for four
* clock periods, so that every latch has decided once, because the operating point leaves
* the comparators' output latches balanced. PD then rises with the clock high, the clock
* stops high until 21.4 us, and it falls and stays low. Each current is read 20 us after
* its clock state begins, so that nodes left to leakage at ff_hot have drifted to where
* they settle.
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

VINP inp_source 0 0.9
RINP inp_source inp 25
VINN inn_source 0 0.9
RINN inn_source inn 25

VCLK clk_source 0 pwl(0 0 50n 0 50.1n {vddd} 100n {vddd} 100.1n 0 150n 0 150.1n {vddd}
+ 200n {vddd} 200.1n 0 250n 0 250.1n {vddd} 300n {vddd} 300.1n 0 350n 0 350.1n {vddd}
+ 21.4u {vddd} 21.4001u 0)
RCLK clk_source clk 50
VPD pd 0 pwl(0 0 370n 0 370.1n {vddd})

XDUT inp inn vrefp vrefn vcm clk pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dv vdda vssa vddd vssd sicapo

* Gear integration, because the trapezoidal rule rings by several uA at every 100 ns step
* of the idle run. The references' currents are taken as magnitudes.
.option klu method=gear

.tran 1n 41.4u 0 100n

.control
set num_threads=1
save i(vdda) i(vddd) i(vrefp) i(vrefn)
run
let supply = -i(vdda) - i(vddd) + abs(i(vrefp)) + abs(i(vrefn))
meas tran clock_high avg supply from=21.2u to=21.4u
meas tran clock_low avg supply from=41.2u to=41.4u
echo "$&clock_high $&clock_low" > powerdown.txt
rusage time
.endc
.end
