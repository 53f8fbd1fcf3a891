Sicapo wake-up from a long power-down at +0.4 V

* PD falls with the clock, at the start of an amplify phase
.param wake_case=0 release=200n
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
