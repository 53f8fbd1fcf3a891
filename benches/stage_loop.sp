stage op-amp loop stability in the amplify phase
.param inject_dm_v=1 inject_dm_i=0 inject_cm_v=0 force_cm=0 link=1e7

vdd_source vdd_ideal 0 {vdd}
rvdd vdd_ideal vdd 1
vpha_source pha_ideal 0 {vdd}
rpha pha_ideal pha 50
vpd_source pd_ideal 0 0
rpd pd_ideal pd 50
vrefp_source vrefp_ideal 0 1.3
rrefp vrefp_ideal vrefp 1
vrefn_source vrefn_ideal 0 0.5
rrefn vrefn_ideal vrefn 1

* Each op-amp takes its own output of the bias cell, and VCM comes from its buffer.
xbias pd vrefp vrefn vcm pre ib_front ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 ib_s7 vdd 0 bias
xload_front ib_front ib_front 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
xload_s5 ib_s5 ib_s5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xload_s6 ib_s6 ib_s6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1

* The reference has a second, zero-current operating point, and its start-up acts only in
* a transient. 10 Gohm from the supply to its NMOS diode keeps the operating point off
* that branch, and the 0.1 nA that it adds moves the bias currents by 2e-5.
rstart vdd xbias.vbn 1e10

.include $ROOT/benches/reference_start.spice

.subckt loop_case vdd vcm pha ibias unit_side=9.85 next_side=13.99 next_extra=170f
vsense ibias ibias_amp 0
xamp inp inn outp outn vcm ibias_amp pha 0 0 0 vdd 0 ota_stage

* probes at the outputs
vprobe_p outp_load outp dc 0 ac {inject_dm_v/2+inject_cm_v}
vprobe_n outn_load outn dc 0 ac {-inject_dm_v/2+inject_cm_v}
iprobe_p 0 outp_load dc 0 ac {inject_dm_i/2}
iprobe_n 0 outn_load dc 0 ac {-inject_dm_i/2}

* amplify network
xcf_p outp_load inp sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=1 m=1
xcf_n outn_load inn sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=1 m=1
xcs_p inp 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=1 m=1
xcs_n inn 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=1 m=1
csum_p inp 0 100f
csum_n inn 0 100f

* next stage, comparators and wiring
xnext_p outp_load 0 sky130_fd_pr__cap_mim_m3_1 W={next_side} L={next_side} MF=1 m=1
xnext_n outn_load 0 sky130_fd_pr__cap_mim_m3_1 W={next_side} L={next_side} MF=1 m=1
cextra_p outp_load 0 {next_extra}
cextra_n outn_load 0 {next_extra}

* The summing nodes and the CMFB node hold charge only, so the operating point
* is set by high-value bias paths whose poles lie far below the crossovers.
rsum_p inp vcm 1e13
rsum_n inn vcm 1e13
ecmfb servo 0 vol='v(ibias)+(v(outp)+v(outn))/2-v(vcm)'
rservo servo servo_held 1e7
chold servo_held 0 1
vforce forced servo_held dc 0 ac {force_cm}
rlink forced xamp.ctrl {link}
.ends

xstage2 vdd vcm pha ib_s2 loop_case unit_side=9.85 next_side=13.99 next_extra=170f
xstage3 vdd vcm pha ib_s3 loop_case unit_side=9.85 next_side=9.85 next_extra=170f
xstage4 vdd vcm pha ib_s4 loop_case unit_side=6.92 next_side=9.85 next_extra=170f
xstage7 vdd vcm pha ib_s7 loop_case unit_side=6.92 next_side=0.01 next_extra=160f

.control
set num_threads=1
op
foreach case 2 3 4 7
  let current = 1e6*i(v.xstage{$case}.vsense)
  echo "ibias_stage{$case}_ua = $&current"
end
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"

* A reference left in its zero-current state would give no loop, so the run stops without figures.
let lowest_bias = 1e6*i(v.xstage4.vsense)
if lowest_bias < 1
  echo "error: stage op-amps take $&lowest_bias uA, the reference did not start"
  quit 1
end
save v(xstage2.outp) v(xstage2.outn) v(xstage2.outp_load) v(xstage2.outn_load) v(xstage2.xamp.ctrl) i(v.xstage2.vprobe_p) i(v.xstage2.vprobe_n)
save v(xstage3.outp) v(xstage3.outn) v(xstage3.outp_load) v(xstage3.outn_load) v(xstage3.xamp.ctrl) i(v.xstage3.vprobe_p) i(v.xstage3.vprobe_n)
save v(xstage4.outp) v(xstage4.outn) v(xstage4.outp_load) v(xstage4.outn_load) v(xstage4.xamp.ctrl) i(v.xstage4.vprobe_p) i(v.xstage4.vprobe_n)
save v(xstage7.outp) v(xstage7.outn) v(xstage7.outp_load) v(xstage7.outn_load) v(xstage7.xamp.ctrl) i(v.xstage7.vprobe_p) i(v.xstage7.vprobe_n)

* differential voltage injection
ac dec 20 1 10g
let tv2 = -(v(xstage2.outp)-v(xstage2.outn))/(v(xstage2.outp_load)-v(xstage2.outn_load))
let tv3 = -(v(xstage3.outp)-v(xstage3.outn))/(v(xstage3.outp_load)-v(xstage3.outn_load))
let tv4 = -(v(xstage4.outp)-v(xstage4.outn))/(v(xstage4.outp_load)-v(xstage4.outn_load))
let tv7 = -(v(xstage7.outp)-v(xstage7.outn))/(v(xstage7.outp_load)-v(xstage7.outn_load))
set dm_voltage = $curplot

* differential current injection
alterparam inject_dm_v=0
alterparam inject_dm_i=1
reset
ac dec 20 1 10g
let id2 = i(v.xstage2.vprobe_p)-i(v.xstage2.vprobe_n)
let id3 = i(v.xstage3.vprobe_p)-i(v.xstage3.vprobe_n)
let id4 = i(v.xstage4.vprobe_p)-i(v.xstage4.vprobe_n)
let id7 = i(v.xstage7.vprobe_p)-i(v.xstage7.vprobe_n)
let t2 = ({$dm_voltage}.tv2*id2/(1-id2)-1)/({$dm_voltage}.tv2+id2/(1-id2)+2)
let t3 = ({$dm_voltage}.tv3*id3/(1-id3)-1)/({$dm_voltage}.tv3+id3/(1-id3)+2)
let t4 = ({$dm_voltage}.tv4*id4/(1-id4)-1)/({$dm_voltage}.tv4+id4/(1-id4)+2)
let t7 = ({$dm_voltage}.tv7*id7/(1-id7)-1)/({$dm_voltage}.tv7+id7/(1-id7)+2)
let gain2 = db(t2)
let gain3 = db(t3)
let gain4 = db(t4)
let gain7 = db(t7)
let phase2 = 180+ph(t2)*180/pi
let phase3 = 180+ph(t3)*180/pi
let phase4 = 180+ph(t4)*180/pi
let phase7 = 180+ph(t7)*180/pi
meas ac ugf2_hz when gain2=0 fall=1
meas ac ugf3_hz when gain3=0 fall=1
meas ac ugf4_hz when gain4=0 fall=1
meas ac ugf7_hz when gain7=0 fall=1
meas ac pm2 find phase2 when gain2=0 fall=1
meas ac pm3 find phase3 when gain3=0 fall=1
meas ac pm4 find phase4 when gain4=0 fall=1
meas ac pm7 find phase7 when gain7=0 fall=1
let dc2 = gain2[0]
let dc3 = gain3[0]
let dc4 = gain4[0]
let dc7 = gain7[0]
set dm_current = $curplot

* common-mode divider from the outputs to the CMFB node, loop closed
alterparam inject_dm_i=0
alterparam inject_cm_v=1
reset
ac dec 20 1 10g
let divider2 = v(xstage2.xamp.ctrl)/((v(xstage2.outp)+v(xstage2.outn))/2)
let divider3 = v(xstage3.xamp.ctrl)/((v(xstage3.outp)+v(xstage3.outn))/2)
let divider4 = v(xstage4.xamp.ctrl)/((v(xstage4.outp)+v(xstage4.outn))/2)
let divider7 = v(xstage7.xamp.ctrl)/((v(xstage7.outp)+v(xstage7.outn))/2)
set cm_divider = $curplot

* The CM loop closes inside the cell, so it is opened at the CMFB node, reached by
* its hierarchical name, and closed again with the divider measured above.
alterparam inject_cm_v=0
alterparam force_cm=1
alterparam link=1e-3
reset
ac dec 20 1 10g
let cm2 = -{$cm_divider}.divider2*(v(xstage2.outp)+v(xstage2.outn))/2
let cm3 = -{$cm_divider}.divider3*(v(xstage3.outp)+v(xstage3.outn))/2
let cm4 = -{$cm_divider}.divider4*(v(xstage4.outp)+v(xstage4.outn))/2
let cm7 = -{$cm_divider}.divider7*(v(xstage7.outp)+v(xstage7.outn))/2
let cmgain2 = db(cm2)
let cmgain3 = db(cm3)
let cmgain4 = db(cm4)
let cmgain7 = db(cm7)
let cmphase2 = 180+ph(cm2)*180/pi
let cmphase3 = 180+ph(cm3)*180/pi
let cmphase4 = 180+ph(cm4)*180/pi
let cmphase7 = 180+ph(cm7)*180/pi
meas ac cmpm2 find cmphase2 when cmgain2=0 fall=1
meas ac cmpm3 find cmphase3 when cmgain3=0 fall=1
meas ac cmpm4 find cmphase4 when cmgain4=0 fall=1
meas ac cmpm7 find cmphase7 when cmgain7=0 fall=1

let pm2 = {$dm_current}.pm2
let dc2 = {$dm_current}.dc2
let ugf2 = {$dm_current}.ugf2_hz
let pm3 = {$dm_current}.pm3
let dc3 = {$dm_current}.dc3
let ugf3 = {$dm_current}.ugf3_hz
let pm4 = {$dm_current}.pm4
let dc4 = {$dm_current}.dc4
let ugf4 = {$dm_current}.ugf4_hz
let pm7 = {$dm_current}.pm7
let dc7 = {$dm_current}.dc7
let ugf7 = {$dm_current}.ugf7_hz

* a phase beyond -180 deg wraps, so fold it back
foreach case 2 3 4 7
  let margin = pm$case
  if margin > 180
    let margin = margin-360
  end
  let pm_$case = margin
  let margin = cmpm$case
  if margin > 180
    let margin = margin-360
  end
  let cmpm_$case = margin
end

let worst_pm = pm_2
let worst_cmpm = cmpm_2
let worst_gain = dc2
let lowest_ugf = ugf2
foreach case 3 4 7
  if pm_$case < worst_pm
    let worst_pm = pm_$case
  end
  if cmpm_$case < worst_cmpm
    let worst_cmpm = cmpm_$case
  end
  if dc$case < worst_gain
    let worst_gain = dc$case
  end
  if ugf$case < lowest_ugf
    let lowest_ugf = ugf$case
  end
end
let lowest_ugf = lowest_ugf/1e6

echo "phase_margin_deg = $&worst_pm"
echo "cm_phase_margin_deg = $&worst_cmpm"
echo "dc_gain_db = $&worst_gain"
echo "ugf_mhz = $&lowest_ugf"
foreach case 2 3 4 7
  let margin = pm_$case
  echo "phase_margin_stage{$case}_deg = $&margin"
  let margin = cmpm_$case
  echo "cm_phase_margin_stage{$case}_deg = $&margin"
  let margin = ugf$case/1e6
  echo "ugf_stage{$case}_mhz = $&margin"
  let margin = dc$case
  echo "dc_gain_stage{$case}_db = $&margin"
end
rusage time
.endc
.end
