Whole-run time
==============

A clean-clone run of `.ci/run` on commit c960d37 took 62.6 minutes of wall time and 353
CPU minutes on eight cores, against an aim of 30 minutes. The residue bench took 24 to 28
minutes a corner, the converter 17 to 19, the wake-up benches 8 to 10 each, the thresholds
bench 5 for each of its nine samples and the model bench 5 for each of its twelve runs,
nine more of which came from the planted fault on sndr. Each option below was tried on one
run at one corner, with the times that ngspice counts for its analyses.

The residue bench simulated 64 levels across full scale and 12 threshold probes after the
12 warm-up samples. It now takes 21 levels, both ends and the middle of every digit's input
range, each followed by its mirror, and keeps the probes, so the record is 4.6 us in place
of 8.9 us. At ss_cold the error was 0.2976 mV against 0.298 mV, with no wrong digit, and
the run took 8.6 minutes of wall time in place of 24 to 28.

The wake-up records ran to 3.2 us, about 12 codes after DV. They now end at 2.4 us, at
least five codes after DV, which still leaves the last four codes of each input level for
the settled value. The analysis took 211 s at tt for the DC case and 231 s at ff_hot for
the alternating one, and 277 s at ss_cold for the alternating one at 2.6 us.

The planted stage-cell fault reran the model bench at every corner and mismatch sample of
sndr. It is now aimed at the row sndr_typical, the model's nominal run at tt, which the
bench makes anyway for sfdr, so the fault costs one run in place of nine.

A largest time step of 5 ns in place of 2 ns in the whole-converter decks took the alternating
wake-up run at ss_cold from 276.6 s to 271.6 s. The accepted time points fell from 4,796 to
4,336, but the rejected ones rose from 991 to 1,044, because the clock edges and the
truncation error set the steps, not the limit. It is not used.

Reading the converter's inputs at the sampling lag that the model characterisation measures
would save the converter bench its sampling run. The two lags differ by 0.10 ns at ff_hot,
0.13 ns at tt and 0.26 ns at ss_cold, because the characterisation's phases are sources at
the clock generator's nominal timing while the converter has the generator's own edges. At
the slope of the converter's sine 0.26 ns is worth 1.4 LSB of code error, so the converter
keeps its sampling run.

The thresholds bench finds the trip points of the six flash comparators one probe a sample,
36 probes. A bench with a flash copy for each comparator would bisect all six at once in 6
probes, but each sample would carry six flashes and their loads. From the device counts that
is about 3.3 times the work a sample for a quarter of the samples, a saving near a fifth,
and the comparators would no longer share their plates with the one under test as they do
in the converter. It was not built.

With these changes and the model characterisation's own (failure note model_run_time),
clean-clone runs of `.ci/run` on eight cores took 24.0 minutes of wall time on commit
d81546f and 20.1 minutes on commit 7aa232c, with SIGNOFF PASS on both configurations in
each. The README's bench table gives each bench's CPU time in the second.
