Front-loop operating point at ss_low_rc
=======================================

After the stage op-amp's cascode bias diode was widened, the front-loop bench at the
ss_low_rc crossing ran past its 10-minute limit. Operating points run alone at that corner
showed the residues of +-0.8 V converging after gmin stepping, and the residue of 1 mV
failing gmin and source stepping, after which ngspice spent the rest of the time on its last
resort. Before the change the same corner converged at every residue, so the stage-2 load
moved the operating point onto a path the solver does not find. The resized front op-amp
of the failure note on the front PMOS cascode then failed the same way at tt for the
residue of -0.8 V.

A start from the held outputs alone did not reach the op-amp's inner nodes. An operating
point of the front core with stage 2 left out converged at every corner and residue, with
source stepping at some. A .nodeset of every node from it let the whole bench converge
without stepping at tt for -0.8 V and 1 mV, ss_hot and ff_hot_low, but at tt for +0.8 V
gmin stepping failed again, and at ss_cold_high, ff_cold and ff_high_rc the operating point
needed source stepping and 6 to 10 s. Stage 2 was therefore given its own start as well:
in a first pass its inputs are held at the output levels by ideal sources and cut from the op-amp's
outputs through 1e15 ohm, and the bench prints every node. The second pass joins them
through 1 mohm, starts every node but the outputs from the first pass, and reads the loops
as before. The deck cannot switch the two cases with a netlist .if, because the kit's
models then fail to load, so the resistors make the switch.

With the bench of commit d79e01a, the second pass converges without stepping at every
residue of the sign-off and crossing corners, and the bench takes 20 to 35 s a corner. On
the op-amp of that commit it gave 81.3 dB at tt, against 81.5 dB from the earlier bench, and
82.4 dB at zero residue against 84.7 dB. The operating points of the two benches differed by
30 uV at most. Started that close to its solution, Newton stopped within the relative
tolerance of 1e-4 at a point whose loop gain reads low. The second pass now runs at a
relative tolerance of 1e-6, where a start at every node, or at the outputs alone, gives the
same loop gain at zero residue within 0.001 dB. The first pass keeps 1e-4, because at 1e-6
it failed gmin and source stepping at ss_cold.

With the bench of commit 034a781, the op-amp of commit c960d37 gives the earlier bench's
figures at tt (81.5 dB, 84.7 dB at zero residue, 91.0, 93.7 and 60.7 deg) and 79.5 dB at
ss_low_rc, where the earlier bench gave none.
