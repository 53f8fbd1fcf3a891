* Power-down holds from the start, so the run begins at the power-down operating point,
* and is released at the deck's release time. The deck that includes this file sets
* wake_case: 0 holds +0.4 V, and 1 alternates +-0.78 V from one sample to the next, moving
* 10 ns after each sampling edge. The record ends at least five codes after DV rises.
.param period=100n record_end=2.4u
.param high_level={0.9 + (1 - wake_case)*0.2 + wake_case*0.39}
.param low_level={0.9 + (1 - wake_case)*0.2 - wake_case*0.39}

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

VINP inp_source 0 pulse({high_level} {low_level} 110n 200p 200p 99.8n {2*period})
RINP inp_source inp 25
VINN inn_source 0 pulse({1.8 - high_level} {1.8 - low_level} 110n 200p 200p 99.8n {2*period})
RINN inn_source inn 25

VCLK clk_source 0 pulse(0 {vddd} 50n 100p 100p 49.9n {period})
RCLK clk_source clk 50
VPD pd 0 pulse({vddd} 0 {release} 100p 100p 1 2)

XDUT inp inn vrefp vrefn vcm clk pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dv vdda vssa vddd vssd sicapo

* xtrtol lifts the tighter truncation limit that ngspice sets for XSPICE devices, which
* only the digital logic uses. Bypass takes a fifth off the run and moved the code error by
* 0.001 LSB, but the residue benches run without it, because it moved their error by 0.07 mV.
.option klu reltol=1e-3 xtrtol=7 bypass=1

.tran 0.1n {record_end} 0 2n

