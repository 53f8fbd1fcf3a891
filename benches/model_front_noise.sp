Sicapo model characterisation, noise of the stage-1 amplify network

.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/dac_switch.spice

* unit capacitor sides of the stage cells, written into the run folder by
* scripts/model_parameters.py from the top level
.include model_timing.spice

VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
RSSA vssa 0 1
* VREFP also serves as the noise analyses' input, which must have an AC value.
VREFP vrefp_source 0 dc 1.3 ac 1
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 0.5
RREFN vrefn_source vrefn 1
VPD pd_source 0 0
RPD pd_source pd 50

* stage 1 amplifies and stage 2 samples
VHIGH high_source 0 {vddd}
VLOW low_source 0 0
RPH1 low_source ph1 50
RPH1B high_source ph1b 50
RPH1E low_source ph1e 50
RPH2 high_source ph2 50
RPH2B low_source ph2b 50
RPH2E high_source ph2e 50
RLAT1 low_source lat1 50

* stage-1 digit +1, with comparators 1 to 4 above their thresholds
* The other DAC pairs are shorted, as a digit of 0 would leave all three, and with +-3 the
* operating point does not converge at ss_cold.
RC1P high_source c1p 50
RC1N low_source c1n 50
RC1PB low_source c1pb 50
RC1NB high_source c1nb 50
RC2P high_source c2p 50
RC2N low_source c2n 50
RC2PB low_source c2pb 50
RC2NB high_source c2nb 50
RC3P high_source c3p 50
RC3N low_source c3n 50
RC3PB low_source c3pb 50
RC3NB high_source c3nb 50
RC4P high_source c4p 50
RC4N low_source c4n 50
RC4PB low_source c4pb 50
RC4NB high_source c4nb 50
RC5P low_source c5p 50
RC5N high_source c5n 50
RC5PB high_source c5pb 50
RC5NB low_source c5nb 50
RC6P low_source c6p 50
RC6N high_source c6n 50
RC6PB high_source c6pb 50
RC6NB low_source c6nb 50

XBIAS pd vrefp vrefn vcm pre ibf ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias

* The reference has a second, zero-current operating point, and its start-up acts only in
* a transient. 10 Gohm from the supply to its NMOS diode keeps the operating point off
* that branch.
RSTART vdda xbias.vbn 1e10
.include $ROOT/benches/reference_start.spice

* stage 1 as drawn, amplifying, loaded by stage 2 sampling
* The bootstrapped switches around the core are open while it amplifies and are left out.
XCORE bfp b1p b2p b3p bfn b1n b2n b3n o1p o1n vrefp vrefn vcm ibf
+ ph1 ph1b ph1e ph2 ph2b
+ c1p c1n c1pb c1nb c2p c2n c2pb c2nb c3p c3n c3pb c3nb
+ c4p c4n c4pb c4nb c5p c5n c5pb c5nb c6p c6n c6pb c6nb
+ pre pd vdda vssa front_core
XS2 o1p o1n o2p o2n vrefp vrefn vcm ib2 ph2 ph2b ph2e ph1 ph1b lat1 pre pd q2h q2l vdda vssa stage_cell side={stage_side}

* The nodes that hold charge only are set for the operating point. Each summing node is held
* 0.5 mV from its output through 1e15 H, a short at DC that is open and silent from 1 Hz up,
* because at exactly zero residue the operating point does not converge at ss_cold. Each
* CMFB node takes the level that the refresh leaves, OUTcm - CMC = VCM - IBIAS, through
* 1 Gohm, because with a harder hold the operating point of a mismatch sample does not
* converge. Stage 1's CMFB node is named xcore.xota.cmc in the schematic core and
* xcore.xota_cmc in the extracted one, so both are held and the absent one is a stub.
VHOLDP hold_p xcore.sp 0.5m
LHOLDP o1p hold_p 1e15
VHOLDN hold_n xcore.sn -0.5m
LHOLDN o1n hold_n 1e15
BHOLD1 cmfb1 0 v = v(ibf) + 0.5*(v(o1p) + v(o1n)) - v(vcm)
RHOLD1 cmfb1 xcore.xota.cmc 1e9
RHOLD1E cmfb1 xcore.xota_cmc 1e9
BHOLD2 cmfb2 0 v = v(ib2) + 0.5*(v(o2p) + v(o2n)) - v(vcm)
RHOLD2 cmfb2 xs2.xota.ctrl 1e9

* idle bias outputs end in diodes like the op-amps' inputs
XMD3 ib3 ib3 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 ib4 ib4 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 ib5 ib5 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 ib7 ib7 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* KLU breaks .noise, and the operating point converges at every corner with the Sparse
* solver and a start at the held output levels.
.option sparse
.nodeset v(o1p)=0.9 v(o1n)=0.9

.control
set num_threads=1

* The amplify phase passes the loop's whole band, so the output noise is integrated from
* 1 kHz, below the lowest bin of a 4096-point record at 10 MS/s, to 10 GHz, where the
* closed loop has rolled off by decades.
noise v(o1p,o1n) vrefp dec 10 1k 10g
let total = onoise_total
echo "front_output_noise $&total"

* The bias cell's output device to the front op-amp carries no current at the cell's second
* operating point, which source stepping finds at ff_hot, and the noise is then a fifth.
let bias = @m.xbias.xmocf.msky130_fd_pr__pfet_01v8[id]
echo "front_bias_current $&bias"
rusage time
.endc
.end
