Power-down current from trapezoidal ringing
===========================================

With the current read 20 us into each clock state, the power-down bench gave 8.8 uA at
ff_hot with the clock held high, against 0.7 uA with it low. A run that wrote each supply
current at every time step showed all four alternating in sign from one 100 ns step to the
next, by about 9 uA on VDDA, 8 uA on VDDD and 4 uA on each reference. This is the ringing of
the trapezoidal rule on capacitive currents, not a current of the circuit. The averages of
the two supplies mostly cancelled, but the references are taken as magnitudes and added
about 8 uA, and the ringing at the low-clock reading happened to be small. The bench now
integrates with Gear's method, which does not ring, and reads 0.55 uA in both clock states
at ff_hot. It takes about 14 CPU minutes in place of 9.
