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

Commit c960d37 still took 200 CPU seconds at ss_cold, 154 at tt and 151 at ff_hot, with
other designers' runs on the machine, against an aim of 180. The chain of stage 1 and three
stage cells cost 107 s at ss_cold, about 5.5 s a period, the stage-1 flash 60 s for 37
periods, the stage comparators and the last flash 19 s, and the front noise 12 s.

Options measured
----------------

Each option below was measured alone at ss_cold, as one deck of c960d37 run again with
that change, or for the warm-up and the order of the samples as the residue deck of
37cb983 with that change. The model's SNDR and SFDR are those of the nominal ss_cold
parameters of c960d37, 60.05 dB and 78.3 dB, with only the parameters of that deck
replaced.

====================================  ===========  ===================================================  ==============  ====
Option                                CPU          Effect on the parameters                             SNDR, SFDR      Used
====================================  ===========  ===================================================  ==============  ====
device bypass in the residue deck     107 to 73 s  misfits 65 to 148 uV (stage 1) and 251 to 467 uV     59.90, 74.6 dB  no
                                                   (stage cell), ``mdac_tau`` 443 to 277 ps, offsets
                                                   moved up to 0.45 mV
device bypass in the flash deck       60 to 47 s   ``flash_tau`` 523 to 510 ps, single comparators'     60.04, 78.0 dB  no
                                                   lags up to 29 ps shorter, ``flash_trip_6`` one
                                                   5 mV step higher
maximum step 10 ns in place of 2 ns   107 to 95 s  4028 time points in place of 4527, ``stage_gain``    60.06, 76.8 dB  no
in the residue deck                                up 0.14%, stage offsets moved up to 0.34 mV,
                                                   ``mdac_tau`` 443 to 461 ps
Gear integration in the residue deck  107 to       5757 time points                                     not fitted      no
                                      126 s
no gmin stepping in the residue and   16 to 7 s    none at ss_cold, whose operating point comes from    60.05, 78.3 dB  no
front noise decks, where both kinds   and 12 to    source stepping anyway; at ff_hot source stepping    at ss_cold
fail at ss_cold                       4 s          finds another point, with a stage-1 gain of 0.37
                                                   and a front noise of 115 uV in place of 564 uV
spice3 gmin stepping (gminsteps=50)   16 to 7 s    it fails at ss_cold and at ff_hot, where source      not fitted      no
in the residue deck                                stepping then finds the other point
500 direct iterations (itl1=500) in   16 to 18 s   none; the direct solution still fails at ss_cold     not fitted      no
the residue deck
dynamic gmin stepping by a factor of  16 to 5 s    the same operating point at ss_cold, tt and          not fitted      no
3 in place of 10 in the residue       and 10 to    ff_hot, from dynamic gmin stepping, which then
deck, and of 2 in the front noise     4 s          succeeds at ss_cold; with 2 in the residue deck
deck                                               or 3 or 5 in the noise deck it still fails there
first sampling phase 49 ns long, as   25 of 4530   ``mdac_tau`` 443 to 436 ps, and 199 to 189 ps at     60.07, 79.9 dB  no
the others, in place of 99 ns         time points  tt, ``stage_gain`` and ``half_gain`` within 0.01%,
                                                   offsets within 20 uV
one warm-up sample in place of two    a period a   ``mdac_tau`` 408 ps against 436 ps with two and      60.09, 79.4 dB  no
                                      deck         449 ps with three, ``stage_gain`` and
                                                   ``half_gain`` up 0.04% and 0.02%
ramps after the levels, which end     85 to 79 s   ``mdac_tau`` 469 ps, settled, but the levels         60.05, 77.4 dB  no
the run on a stage-1 residue                       follow only the warm-up: ``stage_gain`` up 0.09%,
                                                   the half-bias cell's misfit 207 to 295 uV
four probes for each stage-1 flash    37 to 31     trip points within their brackets, which are         60.04, 78.1 dB  yes
comparator and 10 mV brackets, and    and 16 to    10 mV wide, or 2.5 mV for the stage comparators
the last flash's, 12 probes in the    13 periods
comparator deck in place of 15
====================================  ===========  ===================================================  ==============  ====

The gentler gmin steps are not used, because whether they converge depends on the factor,
the deck and the corner in a way that no run checks. The other point that source stepping
finds at ff_hot is the bias cell's zero-current state: its output device to the front
op-amp carries 0.04 pA there in place of 27 uA. It passed every range check of the front
noise, so the front noise deck now prints that current and the script rejects a run in
which it lies outside 5 to 60 uA.

The sampling lags are the most sensitive figures. With the short first phase ``mdac_tau``
still moved by 13 ps from the second to the third warm-up sample, because the op-amps'
output common modes settle over several periods after the operating point, and the 443 ps
that the long first phase and two warm-up samples give lies about 4% short of a settled
value near 460 ps.

Finding the six flash trip points in one pass, each comparator with its own copy of the
input switches, plate shorts and threshold plates, was estimated and not simulated. A copy
costs its pair of bootstrapped switches and the reset switches of the five other slices, so
six copies for the 11 samples of one pass cost about as much as the 37 samples of one flash.
A copy without the other five comparators would also lack their kick on the shared plates,
which the plate short is sized to hold while the comparator at its threshold decides.

Result
------

The time points of a deck do not depend on the load of the machine. The chain keeps its
4530 to 4660, because its time goes into the clock and digit edges of each period, which
every option that kept its parameters left in place. The flash deck went from 10100 to
10270 time points to 8360 to 8630, and the comparator deck from 4110 to 4240 to 3390 to
3510.

========  =======  ============  ==========  ===========  ===========  =======  ==============
Corner    Commit   Residue deck  Flash deck  Comparators  Noise decks  Whole    SNDR, SFDR
========  =======  ============  ==========  ===========  ===========  =======  ==============
ss_cold   c960d37  107.4 s       60.0 s      19.0 s       13.5 s       199.9 s  60.05, 78.3 dB
ss_cold   86d091e  65.5 s        30.2 s      8.5 s        7.3 s        111.5 s  59.99, 77.9 dB
ss_cold   86d091e  87.2 s        37.3 s      8.7 s        8.5 s        141.7 s  59.29, 72.0 dB
sample 1
ss_cold   86d091e  49.6 s        29.2 s      8.2 s        9.3 s        96.3 s   59.85, 77.3 dB
sample 2
ss_cold   86d091e  48.1 s        28.7 s      8.0 s        10.0 s       94.8 s   59.76, 75.0 dB
sample 3
tt        c960d37  79.6 s        53.6 s      15.4 s       4.9 s        153.5 s  60.00, 74.2 dB
tt        86d091e  77.6 s        40.6 s      11.0 s       4.2 s        133.4 s  59.98, 74.4 dB
ff_hot    c960d37  78.5 s        52.6 s      14.6 s       4.9 s        150.6 s  59.63, 73.2 dB
ff_hot    86d091e  75.7 s        40.8 s      10.8 s       3.9 s        131.2 s  59.61, 73.3 dB
========  =======  ============  ==========  ===========  ===========  =======  ==============

The times are CPU seconds of one characterisation in a ``signoff sim`` run with -j 1,
while other designers' runs kept five to six of the eight logical cores busy. The load
moves the time of a deck by as much as its changes do: the chain took 48 s to 87 s for the
same 4530 time points in the four runs at ss_cold, and 107 s in the run of c960d37. The
time points are therefore the measure of each change, and the CPU seconds show that every
corner and sample now lies within 180 s with the machine as busy as it was, the slowest at
142 s. The operating points of the residue and front noise decks at ss_cold still go
through failed gmin stepping.
