bias cell restart after a short power-down pulse, with the op-amps as loads
.param release=50n pulse_start=1.5u pulse_width=5n
.param record_end={pulse_start+pulse_width+2.1u}

vdd_source vdd_ideal 0 {vdd}
rvdd vdd_ideal vdd 1
vpd_source pd_ideal 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0 {pulse_start} 0 {pulse_start+100p} {vdd}
+ {pulse_start+pulse_width} {vdd} {pulse_start+pulse_width+100p} 0)
rpd pd_ideal pd 50
vrefp_source vrefp_ideal 0 1.3
rrefp vrefp_ideal vrefp 1
vrefn_source vrefn_ideal 0 0.5
rrefn vrefn_ideal vrefn 1

* VCM carries the top-plate resets' 1 uA as in the bias bench. The op-amps take their
* inputs and common-mode level from a held 0.9 V instead, because with their phases held
* each one drives its preset switches against VCM, which kicks the reference.
vheld held 0 0.9
rvcm_load vcm vcm_sink 50k
vvcm_sink vcm_sink 0 0.85
cvcm_load vcm 0 1p

xbias pd vrefp vrefn vcm pre ib_front ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 ib_s7 vdd 0 bias

* Each output feeds its own op-amp, because the op-amps' bias diodes and power-down
* clamps are the load that the pulse sees.
vsense_front ib_front load_front 0
vsense_s2 ib_s2 load_s2 0
vsense_s3 ib_s3 load_s3 0
vsense_s4 ib_s4 load_s4 0
vsense_s5 ib_s5 load_s5 0
vsense_s6 ib_s6 load_s6 0
vsense_s7 ib_s7 load_s7 0
xfront held held front_p front_n held load_front 0 0 pre pd vdd 0 ota_front
xs2 held held s2_p s2_n held load_s2 0 0 pre pd vdd 0 ota_stage
xs3 held held s3_p s3_n held load_s3 0 0 pre pd vdd 0 ota_stage
xs4 held held s4_p s4_n held load_s4 0 0 pre pd vdd 0 ota_stage
xs5 held held s5_p s5_n held load_s5 0 0 pre pd vdd 0 ota_stage
xs6 held held s6_p s6_n held load_s6 0 0 pre pd vdd 0 ota_stage
xs7 held held s7_p s7_n held load_s7 0 0 pre pd vdd 0 ota_stage

* Gear integration, as in the bias bench, because the trapezoidal rule rings on the
* sensed output currents.
.option method=gear
.tran 2n {record_end}

.control
set num_threads=1
save pd pre i(vsense_front) i(vsense_s2) i(vsense_s3) i(vsense_s4) i(vsense_s5) i(vsense_s6) i(vsense_s7)
run
wrdata bias_pulse.txt v(pd) v(pre) i(vsense_front) i(vsense_s2) i(vsense_s3) i(vsense_s4) i(vsense_s5) i(vsense_s6) i(vsense_s7)
rusage time
.endc
.end
