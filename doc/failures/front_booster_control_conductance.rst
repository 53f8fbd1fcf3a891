Booster folding node loaded by its control device
=================================================

The folded PMOS cascode booster first reached only 40 dB, and loop gain at ff_hot fell to 76 dB. The LVT device through which the booster's CMFB sets the folding current was 0.5 um long and carried 29 uA, and its 27 uS of drain conductance at the folding node bypassed the folding cascode. The control device is now 2 um long and carries 5 uA, while a regular-threshold source supplies the other 25 uA.
