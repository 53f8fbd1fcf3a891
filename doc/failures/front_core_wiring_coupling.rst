Front core wiring coupling
==========================

The first extraction of the drawn front core gave a residue error of 15.7 mV at tt in the
core residue bench, where the schematic gives 0.24 mV. The op-amp's output common mode sat
near 1.35 V in place of 0.9 V, so the full-scale residues clipped at the top of the output
range, and the other levels carried errors of 1 to 2 mV that followed the DAC digit. The
channel tracks were 0.8 um apart, and the floating CMFB node ran beside a DAC short node
for 330 um with 31 fF between them, and the CMFB node carried 130 fF of wiring against its
155 fF of sensing capacitors. The summing node's wire down from the array ran beside the B3P
wire, which added 2.3 fF to one DAC capacitor only.

The tracks are now 1.6 um apart, the tracks either side of a floating node of the op-amp stay
empty along it, its CMFB, folding and cascode devices stand next to the centre, and a
grounded wire separates each summing node from the bottom-plate wires. The CMFB node now
carries 86 fF, and the four bottom plates couple to each summing node within 0.7 fF of one
another. The error fell to 2.3 mV at tt, but the output common mode still starts near
1.44 V after wake-up and reaches only 1.07 V by the last level at tt and 1.22 V at ss_cold,
where the full-scale residues still clip, and an offset of about -2 mV remains at every
level. Both are open.
