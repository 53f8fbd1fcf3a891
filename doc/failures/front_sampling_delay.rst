Stage-1 sampling delay
======================

The first converter runs missed the code error by about 5 LSB, with stage-1 residue errors of
20 to 30 mV that followed the input's slope. While phase 1 samples, the moving input drives
1 pF of capacitor current through the summing-node switches to VCM, and their resistance,
near 600 ohm for a 10 um standard-threshold device at 0.9 V, delayed the sample by about
0.7 ns. The switches were made 20 um low-threshold devices, and the residue errors fell to
about 10 mV. They are now 60 um wide, because a low-threshold device with its source at VCM
still has little overdrive at ss_cold.
