Front loop gain read without a loop break
=========================================

The front core has no link at the op-amp inputs, so its differential loop cannot be broken
for Tian's method. A return ratio taken from the two-port at the summing nodes and the
outputs, with the op-amp assumed to pass nothing back, was checked against Tian's method
on the earlier bench, whose network is outside the op-amp and can be broken. Near the
crossover the two agreed within 0.3% in frequency and 0.1 deg in phase, but at 100 Hz the
two-port gave 86.95 dB against 84.85 dB. The closed-loop gain from the references gave
84.83 dB, so Tian's figure is the right one. At a loop gain near 20000 the two-port needs
the op-amp's reverse transadmittance to be below 1e-5 of the feedback capacitor's, and the
measured one differs from it by 1.2e-5, which moves the DC result by a quarter. The bench now takes the DC loop gain from the
closed-loop gain from the references, whose ideal value is exactly minus the digit, and
only the crossover and phase margin from the two-port.
