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

Second attempt
--------------

With that layout the error was 2.34 mV at tt, 6.57 mV at ss_cold and 2.69 mV at ff_hot. The
cause was found at tt by running the extracted core with chosen coupling capacitors moved to
ground.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Couplings moved to ground
     - Error (mV)
     - Offset (mV)
     - Last common mode (V)
   * - None
     - 2.34
     - -1.98
     - 1.064
   * - Every coupling to a clock, digit or DAC short net
     - 0.39
     - 0.18
     - 0.921
   * - Those of SCP and SCN alone
     - 2.20
     - -1.84
     - 0.927
   * - Those of CMC and CMG alone
     - 2.33
     - -1.98
     - 1.063
   * - Those of SOP and SON alone
     - 2.33
     - -1.98
     - 1.063
   * - Those of SP and SN alone
     - 0.34
     - 0.06
     - 1.062

The common-mode shift came from the sampling capacitors' lower plates. The wires of SCP and
SCN ran up the channel beside the gate risers of their own reset and preset switches, with
3.3 fF to PH1 and 3.3 fF to PRE each. When PH1 falls the reset switch opens and the edge
leaves about 6 fC on the floating plate, which the amplify phase hands to CMC. The refresh
balances that charge only when the sampling capacitor of 37.5 fF carries an error of the
same size, which is 0.16 V of output common mode. The 5 fF from PH2 to CMC and the 20 fF
from the clocks to SOP and SON did not matter. Both edges of PH2 reach CMC and cancel, and
SOP and SON are driven in both phases.

The offset came from the top-plate switches' gate risers, which stood 0.8 um beside the
summing-node risers. The summing-node tracks were at different heights, so SP had 5.9 fF to
PH1E and SN 7.1 fF. The difference of 1.2 fF leaves 2.2 fC on SN when PH1E falls, which is
8.9 mV at the output over the 250 fF feedback capacitor and 2.2 mV at the input.

The CMFB switches, both sampling capacitors, the sensing capacitors (now two units a side in
a common-centroid row), the bottom current sources and the metal link now form a block of
their own under the n-row. Its drains and sources rise to short lines of the block, and its
gates drop below its rail to the clock lines, so that the row and its ground rail stand
between every clock and the floating nodes. The top-plate switches alternate their facing,
the input pair is mirror-symmetric, the summing nodes have grounded tracks on both sides and
risers of equal length, and the output reset switch stands as one unit a side so that both
outputs carry the same wiring. SCP and SCN now couple 0.07 fF to the clocks, CMC carries
39 fF of wiring, and SP and SN couple 1.23 fF each to PH1E.

The error is now 0.43 mV at tt, 0.38 mV at ss_cold and 0.39 mV at ff_hot, with offsets of
-0.08, -0.05 and -0.12 mV. The output common mode starts at 1.02 V after wake-up at tt and
ends at 0.91 V, against 0.94 V and 0.90 V for the schematic. Most of what remains follows
the DAC digit. Each summing node couples 0.22 to 0.63 fF to the other side's bottom plates
in the capacitor array, and moving those couplings to ground takes the error at tt to
0.34 mV.
