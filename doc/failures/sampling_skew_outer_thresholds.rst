Sampling skew at the outer thresholds
=====================================

The sampling bench compared the flash's sampling instant with the MDAC's only where the
input crossed zero. The outer comparators decide at +0.5 V and -0.5 V, where the sine is
slower, 19.6 mV/ns against 25.1 mV/ns, but where the bootstrapped switches and the
threshold plates stand at other voltages, so nothing showed that the zero-crossing figure
bounds theirs.

The bench now also passes the full-scale sine at half the clock rate through +0.5 V and
-0.5 V near two more sampling edges, and the row takes the worst of every comparator at
zero and of each outer comparator at its own level, at the sine's slope there. The sine
passes each level 3 ns after the MDAC's sampling instant, so that it stands 61 mV inside at
the instant, and the two DC levels that calibrate the plates and the residue stand at that
value, +-0.439 V, in place of +-20 mV. There the outer comparator and the MDAC's digit
decide as on the sine, so the calibration also takes off the static errors that follow
those decisions, the comparator's kick and the DAC step, which one sample could not tell
from a delay. The measurement adds the flash's digit back to the MDAC's residue. The zero
crossings now fall at the MDAC's sampling instant, about 0.4 ns after the clock edge, in
place of 1 ns, so that the calibration's gain, now taken across two DAC digits, hardly
enters there. Through zero each instant is still the crossing plus the held value over the
slope. Through +-0.5 V the sine bends over the 3 ns, so each instant is read where the input
passed the held value.

The sampling bench at commit 513fad7 gave the figures below, in mV for the skews and in ns
after the 0.9 V crossing of PH1E for the delays.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst skew at zero
     - -0.402
     - -3.004
     - +0.166
   * - Worst skew at +-0.5 V
     - -0.289
     - -2.138
     - +0.140
   * - MDAC delay at zero
     - -0.324
     - -0.702
     - -0.249
   * - MDAC delay at +0.5 V
     - -0.322
     - -0.687
     - -0.250
   * - Comparator 6 delay at zero
     - -0.340
     - -0.812
     - -0.248
   * - Comparator 6 delay at +0.5 V
     - -0.337
     - -0.796
     - -0.242

The skew at the outer thresholds stays below the zero-crossing figure at every corner.
Note that the outer samples come two periods after the zero crossings, and at ss_cold the
instants still move with the time since wake-up (see below), so part of the 15 ps by which
both networks sample later there may be that drift. The instants at ss_cold also depend on
the sample before. With the two DC levels in the other order, run by hand from the same
ss_cold run folder, the worst skew was -2.55 mV at zero and -2.52 mV at +-0.5 V, and
comparator 1 moved by up to 29 ps.

Bench time
----------

The first form of the input weighted three sine sources together in a behavioural source.
Its products of node voltages made the run at ss_cold take over 18 minutes, against about
1.4 minutes for the previous bench, and the run was stopped. The sine sources now stand in
series with a level source that takes their held values off, as before, and linear
controlled sources split the input between the two sides.

The second form took a rising and a falling sample at each outer level, whose static errors
cancel, and needed 16 periods against 14. Run by hand side by side from the same tt run
folder, ngspice took 55.2 s of CPU time for it against 49.9 s for the previous bench. A
warm-up of six samples in place of eight would have kept 14 periods, but at ss_cold it moved
the MDAC's delay at zero from -0.704 ns to -0.791 ns and the worst skew from -2.60 mV to
-3.30 mV, because VCM is still settling.

The bench now takes one sample at each outer level and calibrates at the same value, and
keeps 14 periods and the eight warm-up samples. Run by hand side by side from the same tt
run folder, ngspice took 60.5 s of CPU time for it against 60.7 s for the previous bench.
