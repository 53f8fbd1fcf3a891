Stage-1 thresholds at the latch edge
====================================

The threshold_digits row failed at every corner, with the 0.3 V and 0.5 V comparators of the
stage-1 flash tripping 5 mV or more inside their thresholds. Each threshold plate carries 18
units, about 48 fF and 62 fF with junctions at ss_cold, and its phase-2 drivers were 1 um and
2 um. At ss_cold the plate that rises to VREFP was still 100 to 150 mV short when LAT2 fired,
1.1 ns after PH2, which moved the 0.5 V thresholds inwards by 30 to 45 mV. Drivers of 48 um and
12 um settle both plates to within 1 mV before the latch at ss_cold.

With the plate short widened to a 64 um low-threshold device and a 32 um PMOS, the thresholds
bench still put the 0.5 V comparators 4.5 to 7.5 mV outside their thresholds at ss_cold, about
1.5 mV for each comparator more on one side of the input than on the other. A comparator far
from its threshold has one input device fully on, and when its tail switches on, the drop of
the tail node is coupled through that device's gate capacitance into one of its plates. The
other comparators kick the shared sampling plates apart, and the threshold plates with them,
while the comparator at its threshold is still deciding, so that one partly decides on the
kick. At the plates' 0.8 V common mode both devices of the short are weak at ss_cold, and the
PMOS more so. With a 96 um PMOS in the short the thresholds bench puts the -0.5 V comparator
3 to 6 mV outside its threshold and every other one within 3 mV at ss_cold, and the residue
bench finds no wrong digit 5 mV either side of any threshold there.
