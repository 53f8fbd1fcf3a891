Sicapo front MDAC loop gains in the amplify phase, at zero and full-scale residue

.include $ROOT/spice/front_core.spice
.include $ROOT/spice/stage_cell.spice
.include $ROOT/spice/dac_switch.spice

* residue is the differential output level at which the loops are read, and digit the
* stage-1 digit, which sets the DAC through the comparator outputs as the flash would.
* Comparator k, at (2k - 7) x 0.1 V, decided high where k <= digit + 3. The residues of
* +-0.8 V are taken with the digits +-1, at the edge of the flash redundancy, because with
* +-3 the operating point does not converge at ss_cold. The digit only sets which bottom
* plates the references hold, and both hold them at AC ground for the differential loop.
* The zero residue is read at 1 mV, because at exactly zero the operating point does not
* converge at ss_cold.
* The bench runs this deck twice for each residue, and front_loop_case.spice gives the
* residue, the digit and the pass. The first pass (start = 1) feeds stage 2 from ideal
* sources at the held output levels and prints every node. The second pass starts from
* those levels through .nodeset and reads the loops, the internal ones only where
* internal = 1.
.include front_loop_case.spice

VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
RSSA vssa 0 1
VREFP vrefp_source 0 dc 1.3 ac 0
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 dc 0.5 ac 0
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

* comparator outputs of the stage-1 flash
VC1 above1 0 {vddd*(digit+3 >= 1)}
VC1B below1 0 {vddd*(digit+3 < 1)}
VC2 above2 0 {vddd*(digit+3 >= 2)}
VC2B below2 0 {vddd*(digit+3 < 2)}
VC3 above3 0 {vddd*(digit+3 >= 3)}
VC3B below3 0 {vddd*(digit+3 < 3)}
VC4 above4 0 {vddd*(digit+3 >= 4)}
VC4B below4 0 {vddd*(digit+3 < 4)}
VC5 above5 0 {vddd*(digit+3 >= 5)}
VC5B below5 0 {vddd*(digit+3 < 5)}
VC6 above6 0 {vddd*(digit+3 >= 6)}
VC6B below6 0 {vddd*(digit+3 < 6)}
RC1P above1 c1p 50
RC1N below1 c1n 50
RC1PB below1 c1pb 50
RC1NB above1 c1nb 50
RC2P above2 c2p 50
RC2N below2 c2n 50
RC2PB below2 c2pb 50
RC2NB above2 c2nb 50
RC3P above3 c3p 50
RC3N below3 c3n 50
RC3PB below3 c3pb 50
RC3NB above3 c3nb 50
RC4P above4 c4p 50
RC4N below4 c4n 50
RC4PB below4 c4pb 50
RC4NB above4 c4nb 50
RC5P above5 c5p 50
RC5N below5 c5n 50
RC5PB below5 c5pb 50
RC5NB above5 c5nb 50
RC6P above6 c6p 50
RC6N below6 c6n 50
RC6PB below6 c6pb 50
RC6NB above6 c6nb 50

* The bootstrapped sampling switches around the core are open while it amplifies and are
* left out. Those of the feedback plates add about 12 fF of junction to each output
* through the feedback switch, which lowers the crossover by under 2% and the phase
* margin by under 0.4 deg at every corner, and triples the run time at ss_cold.
XBIAS pd vrefp vrefn vcm pre ibf_out ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa bias
VSENSE ibf_out ibf 0
XCORE bfp b1p b2p b3p bfn b1n b2n b3n o1p o1n vrefp vrefn vcm ibf
+ ph1 ph1b ph1e ph2 ph2b
+ c1p c1n c1pb c1nb c2p c2n c2pb c2nb c3p c3n c3pb c3nb
+ c4p c4n c4pb c4nb c5p c5n c5pb c5nb c6p c6n c6pb c6nb
+ pre pd vdda vssa front_core

* estimated wiring of the schematic core
* Each summing node takes the plan's 0.3 pF of wiring and junctions, less the 15 fF of
* junction that its top-plate switch already carries, and each bottom plate its metal 3
* and a share of the wire to its switches. The drawn core carries about half of this.
CWSP xcore.sp vssa 285f
CWSN xcore.sn vssa 285f
CWOP o1p vssa 80f
CWON o1n vssa 80f
CWBFP bfp vssa 15f
CWB1P b1p vssa 15f
CWB2P b2p vssa 15f
CWB3P b3p vssa 15f
CWBFN bfn vssa 15f
CWB1N b1n vssa 15f
CWB2N b2n vssa 15f
CWB3N b3n vssa 15f

* Stage 2 and the op-amp's outputs find their operating points apart in the first pass,
* because together they failed gmin and source stepping at some residues and corners.
* There, stage 2's inputs are held at the output levels and cut from the outputs, and in
* the second pass they are joined to the outputs through 1 mohm. The kit's models do not
* load inside a netlist .if, so resistors of 1 mohm or 1e15 ohm make the switch.
VS2P s2p_held 0 {0.9 + residue/2}
VS2N s2n_held 0 {0.9 - residue/2}
RS2HOLDP s2p_held s2p {1m + (1 - start)*1e15}
RS2HOLDN s2n_held s2n {1m + (1 - start)*1e15}
RS2P o1p s2p {1m + start*1e15}
RS2N o1n s2n {1m + start*1e15}
XS2 s2p s2n o2p o2n vrefp vrefn vcm ib2 ph2 ph2b ph2e ph1 ph1b lat1 pre pd q2h q2l vdda vssa stage_cell side=9.85

* idle bias outputs end in diodes like the op-amps' inputs
XMD3 ib3 ib3 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 ib4 ib4 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 ib5 ib5 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 ib6 ib6 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 ib7 ib7 vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The nodes of stage 1 that hold charge only are set for the operating point through
* 1e15 H, which is a short at DC and leaves the circuit alone from 1 Hz up. Each summing
* node is held half the residue away from its output, so the op-amp settles to that
* output swing. The CMFB node takes the level that the refresh leaves on its capacitors,
* OUTcm - CMC = VCM - IBIAS. The CMFB node of stage 2, whose op-amp is reset and drives
* nothing that stage 1 sees, takes the same level through 1 Gohm, because the operating
* point does not converge at ss_cold with it held harder.
VHOLDP hold_p xcore.sp {residue/2}
LHOLDP o1p hold_p 1e15
VHOLDN hold_n xcore.sn {-residue/2}
LHOLDN o1n hold_n 1e15
BHOLD1 cmfb1 0 v = v(ibf) + 0.5*(v(o1p) + v(o1n)) - v(vcm)
LHOLD1 cmfb1 xcore.xota.cmc 1e15
BHOLD2 cmfb2 0 v = v(ib2) + 0.5*(v(o2p) + v(o2n)) - v(vcm)
RHOLD2 cmfb2 xs2.xota.ctrl 1e9

* loop probes
* The differential loop has no link to break. Its DC loop gain comes from the closed-loop
* gain from the references to the outputs, whose ideal value is exactly minus the digit
* because the four units of a side are equal. Its crossover and phase margin come from
* the two-port that current injections at the summing nodes and at the outputs give,
* taken as an op-amp that passes nothing back. The CMFB and booster loops are broken at
* the metal links of the op-amp: each link is shunted by a voltage source, with a current
* source on its op-amp side.
ISUMP 0 xcore.sp dc 0 ac 0
ISUMN 0 xcore.sn dc 0 ac 0
IOUTP 0 o1p dc 0 ac 0
IOUTN 0 o1n dc 0 ac 0
VCMFB xcore.xota.cmg xcore.xota.cmc dc 0 ac 0
ICMFB 0 xcore.xota.cmg dc 0 ac 0
VNBOOSTP xcore.xota.gnp xcore.xota.nb_outp dc 0 ac 0
VNBOOSTN xcore.xota.gnn xcore.xota.nb_outn dc 0 ac 0
INBOOSTP 0 xcore.xota.gnp dc 0 ac 0
INBOOSTN 0 xcore.xota.gnn dc 0 ac 0
VPBOOSTP xcore.xota.gpp xcore.xota.pb_outp dc 0 ac 0
VPBOOSTN xcore.xota.gpn xcore.xota.pb_outn dc 0 ac 0
IPBOOSTP 0 xcore.xota.gpp dc 0 ac 0
IPBOOSTN 0 xcore.xota.gpn dc 0 ac 0

* The reference has a second, zero-current operating point, and its start-up acts only in
* a transient. 10 Gohm from the supply to its NMOS diode keeps the operating point off
* that branch, and the 0.1 nA that it adds moves the bias currents by 2e-5.
RSTART vdda xbias.vbn 1e10

* Each AC analysis repeats the operating point, which the second pass starts at the first
* pass's levels. The -0.8 V residue is the mirror image of +0.8 V, so the internal loops are
* read at zero and +0.8 V. The sweeps start at 100 Hz, below the dominant pole of the loop
* near 3 kHz and clear of the junction conductance that the simulator adds at each
* capacitive node. The Sparse solver is kept, because KLU failed at ss_cold.
.option sparse
.nodeset v(o1p)={0.9 + residue/2} v(o1n)={0.9 - residue/2}
.csparam start={start}
.csparam internal={internal}
.control
set num_threads=1
set wr_singlescale

if start > 0.5
  * op-amp and stage 2 apart, every node for the second pass
  op
  print all > loop_start.txt
else
  save xcore.sp xcore.sn o1p o1n vrefp vrefn vsense#branch
  + xcore.xota.cmg xcore.xota.cmc vcmfb#branch
  + xcore.xota.gnp xcore.xota.gnn xcore.xota.nb_outp xcore.xota.nb_outn
  + vnboostp#branch vnboostn#branch
  + xcore.xota.gpp xcore.xota.gpn xcore.xota.pb_outp xcore.xota.pb_outn
  + vpboostp#branch vpboostn#branch

  * Started at the first pass's levels, Newton stops within a relative tolerance of 1e-4
  * at a point whose loop gain at zero residue reads 2 dB low. At 1e-6 the operating point
  * and the figures no longer depend on the start. The first pass keeps 1e-4, because at
  * 1e-6 it failed at ss_cold.
  option reltol=1e-6

  * operating point, checked by the post script
  op
  let output_v = v(o1p) - v(o1n)
  let input_v = v(xcore.sp) - v(xcore.sn)
  let bias_a = i(vsense)
  wrdata loop_op.dat output_v input_v bias_a

  * differential loop, closed, driven from the references
  alter @vrefp[acmag] = 0.5
  alter @vrefn[acmag] = 0.5
  alter @vrefn[acphase] = 180
  ac dec 20 100 10g
  wrdata loop_closed.dat v(vrefp) v(vrefn) v(o1p) v(o1n)
  alter @vrefp[acmag] = 0
  alter @vrefn[acmag] = 0
  alter @vrefn[acphase] = 0

  * differential loop, driven at the summing nodes and then at the outputs
  foreach node sum out
    alter @i{$node}p[acmag] = 1
    alter @i{$node}n[acmag] = 1
    alter @i{$node}n[acphase] = 180
    ac dec 20 100 10g
    wrdata loop_{$node}.dat v(xcore.sp) v(xcore.sn) v(o1p) v(o1n)
    alter @i{$node}p[acmag] = 0
    alter @i{$node}n[acmag] = 0
    alter @i{$node}n[acphase] = 0
  end

  if internal > 0.5
    * CMFB loop
    alter @vcmfb[acmag] = 1
    ac dec 20 100 10g
    wrdata loop_cmfb_voltage.dat v(xcore.xota.cmg) v(xcore.xota.cmc)
    alter @vcmfb[acmag] = 0
    alter @icmfb[acmag] = 1
    ac dec 20 100 10g
    wrdata loop_cmfb_current.dat vcmfb#branch
    alter @icmfb[acmag] = 0

    * booster loops, each driven differentially and in common mode
    foreach kind n p
      foreach mode 180 0
        alter @v{$kind}boostp[acmag] = 1
        alter @v{$kind}boostn[acmag] = 1
        alter @v{$kind}boostn[acphase] = $mode
        ac dec 20 100 10g
        wrdata loop_{$kind}boost{$mode}_voltage.dat v(xcore.xota.g{$kind}p) v(xcore.xota.g{$kind}n) v(xcore.xota.{$kind}b_outp) v(xcore.xota.{$kind}b_outn)
        alter @v{$kind}boostp[acmag] = 0
        alter @v{$kind}boostn[acmag] = 0
        alter @v{$kind}boostn[acphase] = 0
        alter @i{$kind}boostp[acmag] = 1
        alter @i{$kind}boostn[acmag] = 1
        alter @i{$kind}boostn[acphase] = $mode
        ac dec 20 100 10g
        wrdata loop_{$kind}boost{$mode}_current.dat v{$kind}boostp#branch v{$kind}boostn#branch
        alter @i{$kind}boostp[acmag] = 0
        alter @i{$kind}boostn[acmag] = 0
        alter @i{$kind}boostn[acphase] = 0
      end
    end
  end
end
rusage time
.endc
.end
