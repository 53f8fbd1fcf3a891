bias generator start-up, power-down current and VCM buffer loop
.param pd_high=0 supply_high=1

vdd_source vdd_ideal 0 pwl(0 {vdd*supply_high} 0.2u {vdd*supply_high} 0.3u {vdd})
rvdd vdd_ideal vdd 1
vpd_source pd_ideal 0 pwl(0 {vdd*pd_high} 0.5u {vdd*pd_high} 0.5001u 0)
rpd pd_ideal pd 50
vrefp_source vrefp_ideal 0 dc 1.3 ac 1
rrefp vrefp_ideal vrefp 1
vrefn_source vrefn_ideal 0 dc 0.5 ac 1
rrefn vrefn_ideal vrefn 1

xbias pd vrefp vrefn vcm pre ib_front ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 ib_s7 vdd 0 bias

* op-amp bias inputs, each an NMOS diode as in the op-amps
vsense_front ib_front load_front 0
vsense_s2 ib_s2 load_s2 0
vsense_s3 ib_s3 load_s3 0
vsense_s4 ib_s4 load_s4 0
vsense_s5 ib_s5 load_s5 0
vsense_s6 ib_s6 load_s6 0
vsense_s7 ib_s7 load_s7 0
xload_front load_front load_front 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
xload_s2 load_s2 load_s2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xload_s3 load_s3 load_s3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xload_s4 load_s4 load_s4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xload_s5 load_s5 load_s5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xload_s6 load_s6 load_s6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xload_s7 load_s7 load_s7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1

* The top-plate resets take about 50 fC each half period, which averages to
* 1 uA, so VCM is loaded by 1 uA through a resistor and the sampling capacitance.
rvcm_load vcm vcm_sink 50k
vvcm_sink vcm_sink 0 0.85
cvcm_load vcm 0 1p

.include $ROOT/benches/reference_start.spice

* Gear integration is used because the trapezoidal rule rings on the sensed output
* currents, alternating from one 2 ns step to the next by up to 1.4% at ss_cold_high,
* which is more than the 1% settling band of the start-up time.
.option method=gear

.control
set num_threads=1
save vcm

* VCM buffer loop, unity feedback, so T = H/(1-H)
ac dec 20 10 1g
let follower = v(vcm)
let loop = follower/(1-follower)
let loop_gain = db(loop)
let loop_phase = 180+ph(loop)*180/pi
meas ac vcm_crossing_hz when loop_gain=0 fall=1
meas ac vcm_margin find loop_phase when loop_gain=0 fall=1
let vcm_phase_margin = vcm_margin
if vcm_phase_margin > 180
  let vcm_phase_margin = vcm_phase_margin-360
end
set ac_plot = $curplot

* release from power-down at 0.5 us
save vcm pre i(vdd_source) i(vsense_front) i(vsense_s2) i(vsense_s3) i(vsense_s4) i(vsense_s5) i(vsense_s6) i(vsense_s7) xbias.midpoint
alterparam pd_high=1
reset
tran 2n 4u
let error = abs(i(vsense_front)/i(vsense_front)[length(time)-1]-1)
foreach output s2 s3 s4 s5 s6 s7
  let this = abs(i(vsense_$output)/i(vsense_$output)[length(time)-1]-1)
  let error = (error+this+abs(error-this))/2
end
meas tran release_settled when error=0.01 fall=last
meas tran pd_supply avg i(vdd_source) from=0.1u to=0.45u
meas tran run_supply avg i(vdd_source) from=3.6u to=3.9u
meas tran ib_front avg i(vsense_front) from=3.6u to=3.9u
meas tran ib_stage avg i(vsense_s2) from=3.6u to=3.9u
let outputs = i(vsense_front)+i(vsense_s2)+i(vsense_s3)+i(vsense_s4)+i(vsense_s5)+i(vsense_s6)+i(vsense_s7)
meas tran outputs_total avg outputs from=3.6u to=3.9u
meas tran vcm_final avg v(vcm) from=3.6u to=3.9u
meas tran midpoint_final avg v(xbias.midpoint) from=3.6u to=3.9u
meas tran pre_fall when v(pre)=0.9 fall=last
let release_us = (release_settled-0.5u)*1e6
let pre_us = (pre_fall-0.5u)*1e6
let pd_supply_ua = -pd_supply*1e6
let supply_ua = (-run_supply-outputs_total)*1e6
let ib_front_ua = ib_front*1e6
let ib_stage_ua = ib_stage*1e6
let vcm_error_mv = (vcm_final-midpoint_final)*1e3
set release_plot = $curplot

* supply ramp from 0.2 us to 0.3 us with PD low
alterparam pd_high=0
alterparam supply_high=0
reset
tran 2n 4u
let error = abs(i(vsense_front)/i(vsense_front)[length(time)-1]-1)
foreach output s2 s3 s4 s5 s6 s7
  let this = abs(i(vsense_$output)/i(vsense_$output)[length(time)-1]-1)
  let error = (error+this+abs(error-this))/2
end
meas tran ramp_settled when error=0.01 fall=last
let ramp_us = (ramp_settled-0.2u)*1e6
let startup_us = {$release_plot}.release_us
if ramp_us > startup_us
  let startup_us = ramp_us
end
let release_us = {$release_plot}.release_us
let pre_us = {$release_plot}.pre_us
let vcm_v = {$release_plot}.vcm_final
let vcm_error_mv = {$release_plot}.vcm_error_mv
let ib_front_ua = {$release_plot}.ib_front_ua
let ib_stage_ua = {$release_plot}.ib_stage_ua
let supply_ua = {$release_plot}.supply_ua
let pd_supply_ua = {$release_plot}.pd_supply_ua
let vcm_phase_margin_deg = {$ac_plot}.vcm_phase_margin
echo "vcm_phase_margin_deg = $&vcm_phase_margin_deg"

echo "startup_us = $&startup_us"
echo "startup_release_us = $&release_us"
echo "startup_ramp_us = $&ramp_us"
echo "preset_fall_us = $&pre_us"
echo "vcm_v = $&vcm_v"
echo "vcm_error_mv = $&vcm_error_mv"
echo "ib_front_ua = $&ib_front_ua"
echo "ib_stage_ua = $&ib_stage_ua"
echo "supply_ua = $&supply_ua"
echo "pd_supply_ua = $&pd_supply_ua"
rusage time
.endc
.end
