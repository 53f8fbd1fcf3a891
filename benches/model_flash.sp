Sicapo model characterisation, stage-1 flash trip points and sampling lag

.include $ROOT/spice/flash_front.spice
.include $ROOT/spice/dac_switch.spice

* period, first sample, and the input's ramps and calibration levels, written into the run
* folder by scripts/model_parameters.py
.include model_timing.spice
.include model_flash_input.spice
.csparam period={period}
.csparam first_sample={first_sample}
.csparam first={first_probe}
.csparam half_supply={vdd/2}

VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
RSSA vssa 0 1
VREFP vrefp_source 0 1.3
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 0.5
RREFN vrefn_source vrefn 1

* input driver, 25 ohm a side, with a 1 ns edge after each step
* The ramps and calibration levels come in series with the probe levels, which start at zero.
VINP inp_level 0 dc 0.9
RINPF inp_step inp_source 100
CINPF inp_source 0 10p
RINP inp_source inp 25
VINN inn_level 0 dc 0.9
RINNF inn_step inn_source 100
CINNF inn_source 0 10p
RINN inn_source inn 25

.include $ROOT/benches/model_phases.spice

* The reference has a second, zero-current operating point, and its start-up acts only in
* a transient. 10 Gohm from the supply to its NMOS diode keeps the operating point off
* that branch.
RSTART vdda xbias.vbn 1e10
.include $ROOT/benches/reference_start.spice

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

* Each comparator's trip point is found by bisection, one probe a sample after the ramps
* and levels, with the six comparators taking turns. Four halvings bring each bracket of
* 160 mV to 10 mV. The brackets lie half a step off the nominal thresholds, so that a trip
* point there ends mid-bracket. A bracket that closes on an end of its range means a trip
* point outside it, which the script rejects.
let probes = 24
let threshold = 0.2*vector(6) - 0.5
let low = threshold - 0.075
let high = threshold + 0.085
let k = 0
while k < 6
  let bound_low = low[$&k]
  let bound_high = high[$&k]
  echo "flash_range $&k $&bound_low $&bound_high"
  let k = k + 1
end

* Each probe is decided in phase 2 of its sample and read 30 ns after its sampling edge.
* The first probe's level is set at the stop before it, once the calibration levels are over.
let i = first - 1
while i < first + probes
  let stop_time = first_sample + i*period + 30n
  stop when time = $&stop_time
  let i = i + 1
end
save v(inp) v(inn) v(ph1e) v(ph2e) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(xflash.xs1.tn) v(xflash.xs1.tp) v(xflash.xs2.tn) v(xflash.xs2.tp) v(xflash.xs3.tn) v(xflash.xs3.tp)
+ v(xflash.xs4.tn) v(xflash.xs4.tp) v(xflash.xs5.tn) v(xflash.xs5.tp) v(xflash.xs6.tn) v(xflash.xs6.tp)
let end_time = first_sample + (first + probes - 1)*period + 31n
tran 0.1n $&end_time 0 2n

let misread = 0
let i = -1
while i < probes
  let last = length(time) - 1
  let expected = first_sample + (first + i)*period + 30n
  if abs(time[$&last] - expected) > 1n
    let misread = misread + 1
  end

  * a high output puts the trip point below the probe
  if i >= 0
    let k = i - 6*floor(i/6)
    let decision = vector(6)
    let decision[0] = v(q1)[$&last]
    let decision[1] = v(q2)[$&last]
    let decision[2] = v(q3)[$&last]
    let decision[3] = v(q4)[$&last]
    let decision[4] = v(q5)[$&last]
    let decision[5] = v(q6)[$&last]
    let level = (low[$&k] + high[$&k])/2
    if decision[$&k] > half_supply
      let high[$&k] = level
    else
      let low[$&k] = level
    end
  end

  * next probe
  let i = i + 1
  if i < probes
    let k = i - 6*floor(i/6)
    let level = (low[$&k] + high[$&k])/2
    let level_p = 0.9 + level/2
    let level_n = 0.9 - level/2
    alter vinp dc = $&level_p
    alter vinn dc = $&level_n
  end
  resume
end

* A decision read away from its stop would be stale, so no bracket is printed then.
if misread > 0
  echo "model_flash: $&misread decisions were not read at their stops"
  quit 1
end
let k = 0
while k < 6
  let bound_low = low[$&k]
  let bound_high = high[$&k]
  echo "flash_bracket $&k $&bound_low $&bound_high"
  let k = k + 1
end
wrdata model_flash.dat v(inp) v(inn) v(ph1e) v(ph2e)
+ v(xflash.xs1.tn) v(xflash.xs1.tp) v(xflash.xs2.tn) v(xflash.xs2.tp) v(xflash.xs3.tn) v(xflash.xs3.tp)
+ v(xflash.xs4.tn) v(xflash.xs4.tp) v(xflash.xs5.tn) v(xflash.xs5.tp) v(xflash.xs6.tn) v(xflash.xs6.tp)
rusage time
.endc
.end
