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

A sizing that holds every corner at that residue was found on the operating point of the
loop bench. Every device on the PMOS bias line is twice as wide, so the upper sources'
saturation voltage falls to 0.13 V, and the booster's upper sources are 6% wider so that
the CMFB's control current is centred. The CMFB's sensing and reference pairs are 16/0.5 um,
and its control devices and diodes four times as wide, which brings the folding node within
25 mV of its reference. The PMOS cascodes are 120 um wide, the booster's folding cascodes
16 um, the diode that biases them 6 um, and the reference resistor 20 um long. The loop gain
at 0.8 V is then 73.5 dB at ff_hot_low, 76.2 dB at ff_hot and 77.9 dB at ss_hot, and at
least 79.1 dB at zero residue.

The loop bench's operating point does not converge with that sizing at tt and ss_cold for
some residues, nor at ss_low_rc, where the committed design converges. The sizing is
therefore not yet in the schematic.
