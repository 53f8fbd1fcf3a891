Last-flash switches near mid-supply
===================================

The last flash had been built like a stage cell's comparators but kept standard-threshold
NMOS devices for its sampling switches and plate short. At ss_cold the plate short left 170 mV
between the plates, 21% of the input, when LAT1 fired, which moved the 0.4 V thresholds
outwards by up to 90 mV. Its sampling switches and short are now low-threshold devices, the
short 2 um and 4 um as in the stage cell, and the plates bench shows both plates within 3 mV
at the latch at ss_cold.
