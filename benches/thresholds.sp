Sicapo comparator trip points of the stage-1 flash and of a stage cell

.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/dac_switch.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/build/stdcells.spice

* The control section finds each comparator's trip point by bisection, one probe a
* sample. The six flash comparators take turns on the flash input, and the two comparators
* of the stage cell take turns on its own input. The run stops in each decision phase,
* reads the decisions and sets both inputs for the next sample.
.param period=100n
.csparam period={period}
.csparam half_supply={vdd/2}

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

* input drivers, 25 ohm a side, with a 1 ns edge after each step
VINP inp_step 0 dc 0.9
RINPF inp_step inp_source 100
CINPF inp_source 0 10p
RINP inp_source inp 25
VINN inn_step 0 dc 0.9
RINNF inn_step inn_source 100
CINNF inn_source 0 10p
RINN inn_source inn 25
VSTP stp_step 0 dc 0.9
RSTPF stp_step stp_source 100
CSTPF stp_source 0 10p
RSTP stp_source stp 25
VSTN stn_step 0 dc 0.9
RSTNF stn_step stn_source 100
CSTNF stn_source 0 10p
RSTN stn_source stn 25

* clock through 50 ohm with 100 ps edges, falling at 100 ns + n x 100 ns
VCLK clk_source 0 pulse(0 {vddd} 50n 100p 100p 49.9n {period})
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

* comparators of a stage cell in stage 3's phases, loaded by that stage's DAC and 200 fF units
XSTAGE stp stn vrefp vrefn vcm ph1 ph1b ph1e ph2 ph2b lat2 hp hn hpb hnb lp ln lpb lnb qh ql vdda vssa
+ stage_comparators
XSDAC bsp bsn vrefp vrefn hp hn hpb hnb lp ln lpb lnb vdda vssa dac_switch
XCSP vcm bsp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XCSN vcm bsn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* idle bias outputs end in diodes like the op-amps' inputs
XMDF ibf ibf vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 ib2 ib2 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 ib3 ib3 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 ib4 ib4 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 ib5 ib5 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 ib7 ib7 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The charge tolerance is tightened from its default, which lets ngspice step through a latch
* decision on the comparators' femtofarad nodes.
.option klu reltol=1e-3 chgtol=1e-15

.control
set num_threads=1

* probes start at sample 4, when VCM is within 30 mV of its final value at every corner
* Six steps bring each flash bracket of +-96 mV to 3 mV. The stage comparators get 18 steps
* on +-256 mV. Both ranges exceed the redundancy left to each, so a trip point found at a
* range end means a comparator outside its limit.
let first = 4
let probes = 36
let flash_threshold = 0.2*vector(6) - 0.5
let flash_low = flash_threshold - 0.096
let flash_high = flash_threshold + 0.096
let stage_threshold = 0.2 - 0.4*vector(2)
let stage_low = stage_threshold - 0.256
let stage_high = stage_threshold + 0.256

* one stop in each probe's decision phase, 30 ns after its sampling edge
let i = 0
while i < probes
  let stop_time = (first + i + 1)*period + 30n
  stop when time = $&stop_time
  let i = i + 1
end

* first probes at the nominal thresholds
let flash_level = flash_threshold[0]
let stage_level = stage_threshold[0]
let level_p = 0.9 + flash_level/2
let level_n = 0.9 - flash_level/2
alter vinp dc = $&level_p
alter vinn dc = $&level_n
let level_p = 0.9 + stage_level/2
let level_n = 0.9 - stage_level/2
alter vstp dc = $&level_p
alter vstn dc = $&level_n

* the run ends just after the last probe's decision
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(qh) v(ql)
let end_time = (first + probes)*period + 31n
tran 0.1n $&end_time 0 2n

* A decision read away from its stop would be stale, so no figure is printed then.
let misread = 0
let i = 0
while i < probes
  let last = length(time) - 1
  let expected = (first + i + 1)*period + 30n
  if abs(time[$&last] - expected) > 1n
    let misread = misread + 1
  end
  let flash_decision = vector(6)
  let flash_decision[0] = v(q1)[$&last]
  let flash_decision[1] = v(q2)[$&last]
  let flash_decision[2] = v(q3)[$&last]
  let flash_decision[3] = v(q4)[$&last]
  let flash_decision[4] = v(q5)[$&last]
  let flash_decision[5] = v(q6)[$&last]
  let stage_decision = vector(2)
  let stage_decision[0] = v(qh)[$&last]
  let stage_decision[1] = v(ql)[$&last]

  * a high output puts the trip point below the probe
  let k = i - 6*floor(i/6)
  let j = i - 2*floor(i/2)
  let flash_level = (flash_low[$&k] + flash_high[$&k])/2
  if flash_decision[$&k] > half_supply
    let flash_high[$&k] = flash_level
  else
    let flash_low[$&k] = flash_level
  end
  let stage_level = (stage_low[$&j] + stage_high[$&j])/2
  if stage_decision[$&j] > half_supply
    let stage_high[$&j] = stage_level
  else
    let stage_low[$&j] = stage_level
  end

  * next probes
  let i = i + 1
  let k = i - 6*floor(i/6)
  let j = i - 2*floor(i/2)
  let flash_level = (flash_low[$&k] + flash_high[$&k])/2
  let stage_level = (stage_low[$&j] + stage_high[$&j])/2
  let level_p = 0.9 + flash_level/2
  let level_n = 0.9 - flash_level/2
  alter vinp dc = $&level_p
  alter vinn dc = $&level_n
  let level_p = 0.9 + stage_level/2
  let level_n = 0.9 - stage_level/2
  alter vstp dc = $&level_p
  alter vstn dc = $&level_n
  resume
end

* trip-point errors in mV
if misread > 0
  echo "thresholds: $&misread decisions were not read at their stops"
  quit 1
end
let flash_error = 1000*((flash_low + flash_high)/2 - flash_threshold)
let stage_error = 1000*((stage_low + stage_high)/2 - stage_threshold)
let error = flash_error[0]
echo "flash1_error_mv = $&error"
let error = flash_error[1]
echo "flash2_error_mv = $&error"
let error = flash_error[2]
echo "flash3_error_mv = $&error"
let error = flash_error[3]
echo "flash4_error_mv = $&error"
let error = flash_error[4]
echo "flash5_error_mv = $&error"
let error = flash_error[5]
echo "flash6_error_mv = $&error"
let error = stage_error[0]
echo "stage_high_error_mv = $&error"
let error = stage_error[1]
echo "stage_low_error_mv = $&error"
let worst = vecmax(abs(flash_error))
echo "flash_error_mv = $&worst"
let worst = vecmax(abs(stage_error))
echo "stage_error_mv = $&worst"
rusage time
.endc
.end
