Gradient in the front MIM array
===============================

The first drawn MIM array of the stage-1 MDAC was common-centroid only between the P and N
sides. Within a side, the feedback capacitor and each DAC unit sat at single, different
positions in two rows of four. On the P side the feedback capacitor stood 8.2 um right of
the array's centre and 8.1 um below it, C1 and C3 23 um to either side, and C2 8.2 um left
of it and 8.1 um above. A linear gradient g across the array then gave a gain error of
about +0.5 g and an error of about g on the C2 and C3 steps, with the same sign on both
sides, so the interleave of P and N did not cancel it.

Each capacitor is now two parts of half the area, separate instances placed
point-symmetrically about the array's centre in four rows of four, so that every
capacitor's centroid is the centre. The layout script prints the offsets, all zero. The
extracted core's residue error fell from 0.35, 0.28 and 0.43 mV at tt, ss_cold and ff_hot in
the whole run of b11e3ec to 0.19, 0.16 and 0.23 mV at commit 80b5c0d. No gradient is
simulated, so that change comes from the wiring of the new array, not from the centroids.

The converter bench at tt then missed the model agreement. At commit 849fcd8 it gave
2.94 dB against the limit of 2 dB, where the base commit c960d37 gave 0.43 dB on the same
machine, and commit a77ea6c gave 0 dB at ss_cold and 1.39 dB at ff_hot. Two of the sixteen
codes differed by one LSB between the model and the transistors, at inputs of -0.119 V and
+0.119 V, near the stage-1 thresholds at +-0.1 V. With the split array the transistors' codes
at +0.160 V and +0.119 V each moved up by one LSB, toward the input, and the model followed
at the first only. The code error was 0.65 LSB at tt, 0.44 LSB at ss_cold and 0.56 LSB at
ff_hot.

With the front op-amp resized for headroom as well, the whole run of d81546f gave 1.39 dB
at tt and ff_hot and 0 dB at ss_cold, within the limit. At tt two codes still differ by one
LSB, 613 against 614 at +0.160 V and 435 against 436 at -0.119 V, whose ideal values lie
0.08 and 0.11 LSB above a code edge. The row therefore holds with 0.6 dB of margin, and one more code
moved by one LSB would miss it, which is the sensitivity of a 16-sample record that the
review of the plan found.
