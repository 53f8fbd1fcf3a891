Time step through a comparator decision
=======================================

The first thresholds runs at ss_cold moved trip points by 40 to 70 mV from one sizing to the
next, and a comparator with -35 mV at its inputs decided high, although the same comparator at
the same input decided low in a run that held the input still. ngspice had stepped 0.23 ns
through the latch decision. Its truncation-error control compares each device's charge error
with reltol times the charge or with chgtol, whichever is larger, and the default chgtol of
10 fC is most of the charge of a femtofarad node, so the regenerating latch set no limit on
the step. The decks that judge decisions or femtofarad plates now set chgtol to 1 fC, which
gives the same trip points as 0.1 fC and takes about 1.7 times the CPU time of the default.
