Model characterisation run time
===============================

The characterisation runs once for each corner and mismatch sample of the SNDR row and once
more in each converter run, so its time counts many times over in a whole run. Its first
complete version took 6.9 CPU minutes at ss_cold. The chain of stage 1 and three stage cells took 165 s for
20 periods, one deck of all eleven comparators 172 s for 37 periods, and one deck of the
three noise analyses 74 s, because each analysis repeats the operating point, which needs
source stepping at ss_cold.

The comparators now run in two decks, the stage-1 flash in one and the stage cell's
comparators with the last flash in the other, so that the decisions of the smaller circuit
no longer set the time steps of the larger one: 70 to 100 s and 21 to 25 s. The stage noise
networks run in a deck of their own, which leaves one operating point of the large circuit:
17 s and 2 s. The operating-point start saves the chain the twelve periods of wake-up that
the residue bench runs. A transient tolerance trtol of 20 in place of 7 took 23% off the
chain but tripled the misfit of the stage-cell fits, from 67 to 156 uV, and is not used.

A whole characterisation now takes 300 CPU seconds at ss_cold, 313 at ff_hot and 243 to 374
at tt, and more when every core is busy. The chain takes 140 to 190 s of it: stage 1 with
its eight bootstrapped switches and three stage cells cost about 9 s a period, and the
fourteen levels, two ramps, two warm-up samples and the 1.5 periods that the last level
needs to reach the third cell make 19.5 periods. The flash's 30 probes cost about 2 s each.
Fewer levels would leave a stage-1 digit with a single residue and no check on its offset,
and a coarser or narrower flash search would miss the 5 mV resolution or reject samples
whose comparators lie more than 40 mV off.
