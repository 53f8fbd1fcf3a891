Bias start-up time from trapezoidal ringing
===========================================

The bias bench gave a start-up time of 3.50 us after power-down release at ss_cold_high,
against 0.26 us after the supply ramp at the same corner and 0.20 us after release at
ss_cold. The reference itself had started
within 50 ns of the release. The start-up node rose to 1.7 V and fell back to 5 mV, the NMOS
gate node reached 0.76 V, and the gate and cascode nodes held still to 0.1 mV from 0.8 us
on. The sensed output currents, however, alternated from one 2 ns step to the next, the
front op-amp's by about 0.2 uA (1.4%), with the amplitude growing over the run and halving
with the step. This is the ringing of the trapezoidal rule on capacitive currents, not a
current of the circuit. The settling time is read against the last sample, so a band of
1% was never entered for good and the run reported its own end. With the trapezoidal rule
the release time at ff_cold was 0.50 us, against 0.11 us with Gear's method.

The bench now integrates with Gear's method, which does not ring. The output currents then
settle to 1% in 0.17 us after release at ss_cold_high and vary by 1.3 nA from step to step
afterwards, and the bias currents, supply currents and VCM are unchanged to four digits.
