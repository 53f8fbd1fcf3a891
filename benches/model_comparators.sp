Sicapo model characterisation, trip points of a stage cell's comparators and of the last flash

.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/flash_back.spice
.include $ROOT/spice/dac_switch.spice

* period, first sample and unit sides, written into the run folder by
* scripts/model_parameters.py
.include model_timing.spice
.csparam period={period}
.csparam first_sample={first_sample}
.csparam half_supply={vdd/2}

VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
RSSA vssa 0 1
VREFP vrefp_source 0 1.3
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 0.5
RREFN vrefn_source vrefn 1

* input drivers, 25 ohm a side, with a 1 ns edge after each step
VSTP stp_step 0 dc 0.9
RSTPF stp_step stp_source 100
CSTPF stp_source 0 10p
RSTP stp_source stp 25
VSTN stn_step 0 dc 0.9
RSTNF stn_step stn_source 100
CSTNF stn_source 0 10p
RSTN stn_source stn 25
VLAP lap_step 0 dc 0.9
RLAPF lap_step lap_source 100
CLAPF lap_source 0 10p
RLAP lap_source lap 25
VLAN lan_step 0 dc 0.9
RLANF lan_step lan_source 100
CLANF lan_source 0 10p
RLAN lan_source lan 25

.include $ROOT/benches/model_phases.spice

* The reference has a second, zero-current operating point, and its start-up acts only in
* a transient. 10 Gohm from the supply to its NMOS diode keeps the operating point off
* that branch.
RSTART vdda xbias.vbn 1e10
.include $ROOT/benches/reference_start.spice

XBIAS pd vrefp vrefn vcm pre ibf ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias

* comparators of a stage cell in stage 3's phases, loaded by that stage's DAC and units
XSTAGE stp stn vrefp vrefn vcm ph1 ph1b ph1e ph2 ph2b lat2 hp hn hpb hnb lp ln lpb lnb qh ql vdda vssa
+ stage_comparators
XSDAC bsp bsn vrefp vrefn hp hn hpb hnb lp ln lpb lnb vdda vssa dac_switch
XCSP vcm bsp sky130_fd_pr__cap_mim_m3_1 W={stage_side} L={stage_side}
XCSN vcm bsn sky130_fd_pr__cap_mim_m3_1 W={stage_side} L={stage_side}

* last flash, whose phases are swapped from stage 8's so that it decides with the stage
* comparators and the run takes fewer time steps
XLAST lap lan vrefp vrefn vcm ph1 ph1b ph1e ph2 ph2b lat2 r1 r2 r3 vdda vssa flash_back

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

* Each comparator's trip point is found by bisection, one probe a sample, the two stage
* comparators taking turns on their input and the three of the last flash on theirs. The
* last flash's four halvings bring each bracket of 160 mV to 10 mV, and the stage
* comparators' six to 2.5 mV. The brackets lie half a step of 10 mV off the nominal
* thresholds, so that a trip point there ends mid-bracket. A bracket that closes on an end
* of its range means a trip point outside it, which the script rejects.
let probes = 12
let stage_threshold = 0.2 - 0.4*vector(2)
let stage_low = stage_threshold - 0.075
let stage_high = stage_threshold + 0.085
let last_threshold = 0.4*vector(3) - 0.4
let last_low = last_threshold - 0.075
let last_high = last_threshold + 0.085
let k = 0
while k < 2
  let bound_low = stage_low[$&k]
  let bound_high = stage_high[$&k]
  echo "stage_range $&k $&bound_low $&bound_high"
  let k = k + 1
end
let k = 0
while k < 3
  let bound_low = last_low[$&k]
  let bound_high = last_high[$&k]
  echo "last_range $&k $&bound_low $&bound_high"
  let k = k + 1
end

* Each probe is decided in phase 2 of its sample and read 30 ns after its sampling edge.
let i = 0
while i < probes
  let stop_time = first_sample + i*period + 30n
  stop when time = $&stop_time
  let i = i + 1
end
let level = (stage_low[0] + stage_high[0])/2
let level_p = 0.9 + level/2
let level_n = 0.9 - level/2
alter vstp dc = $&level_p
alter vstn dc = $&level_n
let level = (last_low[0] + last_high[0])/2
let level_p = 0.9 + level/2
let level_n = 0.9 - level/2
alter vlap dc = $&level_p
alter vlan dc = $&level_n
save v(qh) v(ql) v(r1) v(r2) v(r3)
let end_time = first_sample + (probes - 1)*period + 31n
tran 0.1n $&end_time 0 2n

let misread = 0
let i = 0
while i < probes
  let last = length(time) - 1
  let expected = first_sample + i*period + 30n
  if abs(time[$&last] - expected) > 1n
    let misread = misread + 1
  end

  * a high output puts the trip point below the probe
  let j = i - 2*floor(i/2)
  let m = i - 3*floor(i/3)
  let stage_decision = vector(2)
  let stage_decision[0] = v(qh)[$&last]
  let stage_decision[1] = v(ql)[$&last]
  let last_decision = vector(3)
  let last_decision[0] = v(r1)[$&last]
  let last_decision[1] = v(r2)[$&last]
  let last_decision[2] = v(r3)[$&last]
  let level = (stage_low[$&j] + stage_high[$&j])/2
  if stage_decision[$&j] > half_supply
    let stage_high[$&j] = level
  else
    let stage_low[$&j] = level
  end
  let level = (last_low[$&m] + last_high[$&m])/2
  if last_decision[$&m] > half_supply
    let last_high[$&m] = level
  else
    let last_low[$&m] = level
  end

  * next probes
  let i = i + 1
  let j = i - 2*floor(i/2)
  let m = i - 3*floor(i/3)
  let level = (stage_low[$&j] + stage_high[$&j])/2
  let level_p = 0.9 + level/2
  let level_n = 0.9 - level/2
  alter vstp dc = $&level_p
  alter vstn dc = $&level_n
  let level = (last_low[$&m] + last_high[$&m])/2
  let level_p = 0.9 + level/2
  let level_n = 0.9 - level/2
  alter vlap dc = $&level_p
  alter vlan dc = $&level_n
  resume
end

* A decision read away from its stop would be stale, so no bracket is printed then.
if misread > 0
  echo "model_comparators: $&misread decisions were not read at their stops"
  quit 1
end
let k = 0
while k < 2
  let bound_low = stage_low[$&k]
  let bound_high = stage_high[$&k]
  echo "stage_bracket $&k $&bound_low $&bound_high"
  let k = k + 1
end
let k = 0
while k < 3
  let bound_low = last_low[$&k]
  let bound_high = last_high[$&k]
  echo "last_bracket $&k $&bound_low $&bound_high"
  let k = k + 1
end
rusage time
.endc
.end
