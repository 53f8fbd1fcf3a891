Front PMOS cascode in triode at the low supply
==============================================

At ff_hot_low the loop gain at a residue of 0.8 V was 65.5 dB, against 77.8 dB at zero
residue, and ff_hot and ss_hot gave 73.4 and 73.5 dB at that residue. With OUTP at 1.30 V
and a 1.71 V supply, the PMOS cascode of the high side had 0.10 V across it against a
saturation voltage of 0.14 V at its normal gate voltage. Its booster then drove its gate
0.13 V lower, which put the booster's folding cascode of the other side into triode as well.

The high side has 0.41 V for the upper current source and the cascode, whose saturation
voltages at 126 uA are 0.17 and 0.16 V at ff_hot_low. The folding node settled 0.30 V below
the supply, 60 mV below its reference, because the booster's CMFB meets a systematic error
of 1 to 2.5 uA in the folding currents through a 5 uA control device and a sensing pair of
low transconductance. The source thus kept 0.13 V more than its saturation voltage, and the
cascode had none. Raising the reference alone did not help, because the booster's folding
cascodes are biased from it and leave the booster's upper sources without headroom, so the
CMFB ran out of range and the folding node fell further.

A first sizing that held every corner at that residue was found on the operating point of
the loop bench. Every device on the PMOS bias line is twice as wide, so the upper sources'
saturation voltage falls to 0.13 V, and the booster's upper sources are 6% wider so that
the CMFB's control current is centred. The CMFB's sensing and reference pairs are 16/0.5 um,
and its control devices and diodes four times as wide, which brings the folding node within
25 mV of its reference. The PMOS cascodes are 120 um wide, the booster's folding cascodes
16 um, the diode that biases them 6 um, and the reference resistor 20 um long. The loop
bench's operating point did not converge with that sizing at tt and ss_cold for some
residues, nor at ss_low_rc. The bench now starts each residue from a first pass with stage
2 apart (failure note on the front-loop operating point at ss_low_rc), and converges with
every sizing below.

Attempts
--------

Each attempt was run with the front-loop bench of commit d79e01a, the sizing changed in the
schematic only. The loop gain is the lower of the two residues of +-0.8 V, and the booster
margin the worst of the four booster loops at zero and 0.8 V residue. That bench stopped
its operating point at a relative tolerance of 1e-4 (failure note on the front-loop
operating point at ss_low_rc), so these loop gains read about 0.2 dB low at +-0.8 V and up
to 2.3 dB low at zero residue. The comparison between attempts holds.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Sizing
     - ff_hot_low
     - ff_hot
     - ss_low_rc
     - Worst booster margin
   * - First sizing above
     - 73.4 dB
     - 76.1 dB
     - 80.4 dB
     - 42.4 deg at ss_low_rc, 44.8 deg at ff_cold
   * - As the first, PMOS booster capacitors 12 um square, NMOS cascodes 24 um, both booster references 20% lower
     - 71.5 dB
     - 74.4 dB
     - 78.0 dB
     - 56.5 deg at ss_low_rc
   * - As the second, references restored
     - 74.2 dB
     - 77.7 dB
     - 80.6 dB
     - 57.0 deg at ff_hot
   * - As the third, PMOS cascodes 160/0.35 um
     - 73.9 dB
     - 76.6 dB
     - 80.8 dB
     - 58.8 deg at ff_hot
   * - As the third, PMOS cascodes 160/0.5 um
     - 77.0 dB
     - 81.3 dB
     - 83.4 dB
     - 60.7 deg at ff_hot
   * - As the third, PMOS cascodes 224/0.7 um
     - 78.4 dB
     - 82.6 dB
     - 85.5 dB
     - 66.5 deg at ff_hot
   * - As the sixth, PMOS booster capacitors back to 9 um square
     - 78.4 dB
     - 82.6 dB
     - 85.5 dB
     - 59.5 deg at ff_hot
   * - As the sixth, PMOS booster capacitors 6 um square
     - 78.4 dB
     - 82.6 dB
     - 85.5 dB
     - 51.0 deg at ff_hot

The first sizing lost the PMOS booster's margin. The doubled current sources and the wider
cascodes load the F node, whose pole came within reach of the booster's 140 MHz crossover.
Larger booster capacitors restored the margin, but the references lowered in the same
attempt cost 3 to 4 dB at every residue. BSIM gives the current sources and the bottom
devices a saturation voltage of 0.13 and 0.17 V, yet with 57 to 60 mV above it their drain
conductance doubled (58 to 105 uS for the current sources at ff_hot_low), so the
references stay where the first sizing put them. A cascode bias diode of 12 um instead of
6 um gained 0.7 dB at ff_hot with the 120/0.35 um cascodes and lost 0.7 dB at ff_hot_low
with cascodes of 160/0.5 um, and was not kept.

Width alone did not help the PMOS cascodes, whose 0.35 um low-threshold devices have an
intrinsic gain of 4 to 15 at these currents. Made longer, they gain output resistance and
need a larger gate-source voltage, which lowers the booster's output at the low side of the
swing and leaves its folding cascodes 0.34 V instead of 0.15 V at ff_hot_low. The 224/0.7
um cascodes add enough gate capacitance to the PMOS booster's output that its crossover fell
to 56 to 70 MHz with 12 um capacitors, onto the main loop's own crossover, so the
capacitors are back at 9 um, which puts it near 90 MHz with at least 59.5 deg.

Fix
---

The schematic of commit 66e509b carries the first sizing with PMOS cascodes of 224/0.7 um,
NMOS cascodes of 24 um and the booster references unchanged. Its figures at the crossing
corners are in the crossings page. The rows that the larger op-amp could move were run
again on that schematic, each at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - loop_gain (bench of commit 034a781)
     - 87.0 dB
     - 87.8 dB
     - 82.9 dB
   * - residue_error, drawn core (whole front_core run, SIGNOFF PASS)
     - 0.355 mV
     - 0.290 mV
     - 0.430 mV
   * - residue_error, schematic
     - not run
     - 0.307 mV
     - 0.445 mV
   * - conversion
     - not run
     - 0.48 LSB
     - not run
   * - front_gain_error, worst of 3 samples
     - -0.072%
     - -0.097%
     - -0.076%
   * - front_offset, worst of 3 samples
     - 2.76 mV
     - 2.74 mV
     - 2.84 mV
