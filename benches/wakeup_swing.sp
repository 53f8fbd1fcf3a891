Sicapo wake-up from a long power-down, input alternating +-0.78 V

* PD falls while the clock is high, halfway through a sampling phase, so that the clock
* generator starts on the runt edge that the data-valid count allows for
.param wake_case=1 release=175n
.include $ROOT/spice/sicapo.spice
.include $ROOT/spice/front_mdac.spice
.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/flash_back.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/logic/sicapo_ctrl_xspice.spice
.include $ROOT/build/stdcells.spice
.include $ROOT/benches/wakeup_circuit.spice

.control
set num_threads=1
save v(inp_source) v(inn_source) v(xdut.ph1e) v(pd) v(dv)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
wrdata wakeup.dat v(inp_source) v(inn_source) v(xdut.ph1e) v(pd) v(dv)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage time
.endc
.end
