Stage op-amp loop gain against phase margin
===========================================

The stage op-amp meets stage_loop_gain with 0.8 dB to spare, 58.8 dB at ff_hot_low in the
networks of stages 4 and 7, where stage 2 gives 59.3 dB. Its worst phase margin is 61.4 deg,
in the network of stage 7 at ff_hot, which has the lightest load. A margin of about 2 dB on
the loop gain was sought without losing stage_phase_margin, and none of the sizings below
gave both.

At ff_hot_low the PMOS half sets the output resistance. In stage 2 the PMOS cascode has an
intrinsic gain of 63 at 0.45 V across it, and its folding node sees 7.6 uS from the current
source and 5.8 uS from the input device, against about a quarter of that resistance's
conductance in the NMOS half. Every way to raise it puts capacitance on the folding node,
whose pole sets the phase margin of the lightly loaded stage 7. A narrower input pair
lowers the gate capacitance on the summing node, which helps stages 4 and 7, and gives
phase margin back, but lowers the gain of stage 2 with its transconductance.

Attempts
--------

Each attempt was run with the stage-loop bench of commit 66e509b at the three sign-off
corners and the six crossings, with the sizing changed in the schematic only.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Sizing
     - Worst loop gain
     - Worst phase margin
   * - Committed op-amp
     - 58.8 dB at ff_hot_low
     - 61.4 deg at ff_hot
   * - Input pair 8 um
     - 58.1 dB at ff_hot_low
     - 64.3 deg at ff_hot
   * - Input pair 6 um
     - 56.6 dB at ff_hot_low
     - 66.8 deg at ff_hot
   * - Input pair 12/0.7 um
     - 58.4 dB at ss_low_rc
     - 64.5 deg at ff_hot
   * - Input pair 10/0.6 um
     - 58.8 dB at ff_hot_low
     - 64.4 deg at ff_hot
   * - PMOS cascodes 128/2 um
     - 61.0 dB at ff_hot_low
     - 47.3 deg at ff_hot
   * - PMOS cascodes 128/2 um, input pair 10 um
     - 60.6 dB at ff_hot_low
     - 49.0 deg at ff_hot
   * - PMOS cascodes 96/2 um, input pair 8 um
     - 59.0 dB at ff_hot_low
     - 52.0 deg at ff_hot
   * - PMOS cascodes 96/1.75 um, input pair 8 um
     - 58.6 dB at ff_hot_low
     - 58.2 deg at ff_hot
   * - PMOS cascodes 96/1.75 um, input pair 10/0.6 um
     - 59.3 dB at ff_hot_low
     - 58.4 deg at ff_hot
   * - Committed op-amp, 50 fF MIM load on each output
     - 58.8 dB at ff_hot_low
     - 64.3 deg at ff_hot
   * - PMOS cascodes 128/2 um, 50 fF on each output
     - 61.0 dB at ff_hot_low
     - 51.1 deg at ff_hot
   * - PMOS cascodes 128/2 um, 100 fF on each output
     - 61.0 dB at ff_hot_low
     - 54.2 deg at ff_hot

A longer PMOS cascode gains up to 2.2 dB everywhere and costs 7 to 14 deg in stage 7, and a
narrower input pair gives back 3 to 5 deg but takes the gain of stage 2 down with it. A
load capacitor inside the op-amp slows the lightly loaded stage 7 most and gives it back 3
to 7 deg, but with the longer cascode stage 3 then falls to 55 deg as well, and every stage
settles more slowly. The committed sizing is kept. A margin of 2 dB needs more gain from the PMOS half without more
capacitance on the folding node, for example a gain-boosted PMOS cascode, or more current in
the half-current stages, which is a change of the bias cell.
