Sampling skew at the outer thresholds
=====================================

The sampling bench compared the flash's sampling instant with the MDAC's only where the
input crossed zero. The outer comparators decide at +0.5 V and -0.5 V, where the sine is
slower, 19.6 mV/ns against 25.1 mV/ns, but where the bootstrapped switches and the
threshold plates stand at other voltages, so nothing showed that the zero-crossing figure
bounds theirs.

The bench now also passes the full-scale sine at half the clock rate through +0.5 V and
-0.5 V near four more sampling edges, rising and falling at each level, and the row takes
the worst of every comparator at zero and of each outer comparator at its own level, at the
sine's slope there. The MDAC's residue at those levels carries the flash's digit, which the
measurement adds back. The sine passes the level 3 ns inside the MDAC's sampling instant,
so that the outer comparator and the digit decide alike when the input rises and when it
falls. Otherwise the comparator's kick and the DAC step differ between the two directions
and their static errors do not cancel. Through zero each instant is still the crossing plus
the held value over the slope. Through +-0.5 V the sine bends over those 3 ns, so each
instant is read where the input passed the held value.

The sampling bench at commit a9e89c8 gave the figures below, in mV for the skews and in ns
after the 0.9 V crossing of PH1E for the delays.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst skew at zero
     - -0.369
     - -2.599
     - +0.159
   * - Worst skew at +-0.5 V
     - -0.131
     - -1.726
     - +0.168
   * - MDAC delay at zero
     - -0.325
     - -0.704
     - -0.249
   * - MDAC delay at +0.5 V
     - -0.323
     - -0.687
     - -0.249
   * - Comparator 6 delay at zero
     - -0.339
     - -0.807
     - -0.246
   * - Comparator 6 delay at +0.5 V
     - -0.320
     - -0.772
     - -0.240

Both networks sample up to 35 ps later at +-0.5 V than at zero at ss_cold, and within 20 ps
of it at tt and ff_hot. The skew at the outer thresholds stays below the zero-crossing
figure at tt and ss_cold and exceeds it by 0.01 mV at ff_hot.

Bench time
----------

The first form of the input weighted three sine sources together in a behavioural source.
Its products of node voltages made the run at ss_cold take over 18 minutes, against
1.4 minutes for the previous bench, and the run was stopped. The sine sources now stand in
series with a level source that takes their held values off, as before, and linear
controlled sources split the input between the two sides.

A warm-up of six samples in place of eight would have kept the record at its previous
length. At ss_cold it moved the MDAC's delay at zero from -0.704 ns to -0.791 ns and the
worst skew from -2.60 mV to -3.30 mV, because VCM is still settling, and it saved no CPU
time within the spread of these runs, so the eight samples are kept. Run by hand from the
same ss_cold run folder, ngspice took 74 s of CPU time for the new bench with eight
warm-up samples, 78 s with six, and 84 s for the previous bench.
