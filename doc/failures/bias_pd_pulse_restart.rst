Bias reference left off by a short PD pulse
===========================================

A PD pulse of a few nanoseconds, applied after the bias cell had run and PRE had fallen,
switched the reference off for good. PD turns vbn, vbp and vbpc off through MCN1, MCP1 and
MCP2 in well under a nanosecond, but it emptied the 1.9 pF preset ramp only through MRR, a
0.42/0.15 um device that needed 10 to 20 ns. After a short pulse the ramp stayed above the
threshold of the first PRE inverter, so pre_2 stayed high and kept the start-up pull-up MSU
off. The constant-gm loop then remained in its zero-current state, and PRE never rose
again. The logic restarts its wake-up count on any pulse, so DV rose 18 clock edges later
over codes taken with every op-amp unbiased.

The bias_pulse bench of commit f3202dc feeds ota_front and six ota_stage op-amps from the
cell, releases PD at 50 ns and pulses it for 5 ns at 1.5 us. On the old cell the output
currents 2 us after the pulse were 100% below their running values at tt, ss_cold and
ff_hot, and PRE did not rise, so both rows of the bench failed at every corner.

MRR is now 16/0.15 um in four fingers. It takes the ramp below the PRE threshold about
0.3 ns after PD rises, before the reference has lost its running state, so the start-up is
armed whenever a pulse can have knocked the reference out, and a pulse of 1 ns empties the
ramp. The output currents, the supply and power-down currents and the start-up time of the
bias bench are unchanged to five digits.

MRR's drain adds capacitance to the ramp, and PRE then fell 7 to 11 ns later after a
release. The clean-clone run of cb40437 passed with it, but the converter's first samples
fall while the op-amps' common mode is still recovering from the preset, and several
figures moved: conversion at ss_cold read 0.859 LSB against 0.439, model_agreement 1.93 dB
at ff_hot against 1.39, and wakeup_swing 1.38 us at ss_cold against 1.28, where the first
code within 1 LSB came one sample later. CRAMP is therefore 30.75 um in place of 31 um,
which keeps PRE's fall within 1.5 ns of the earlier cell's at every corner. The converter
bench at ss_cold and ff_hot and the wake-up swing bench at ss_cold then gave the earlier
figures again.

Results
-------

``make pulse-widths`` at commit 823931d runs the bench with pulses from 0.1 ns to 1 us at
tt, ss_cold and ff_hot, and the same bench at the six crossing corners of
``sim/crossings.toml`` ran pulses from 0.1 to 5 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pulse
     - Result
   * - every width
     - The output currents 2 us after the pulse lie within 0.05% of their running values
       at every corner and crossing.
   * - 1 ns and longer
     - PRE rises again for at least 96% of a long pulse's preset, and pulse_preset is met
       everywhere.
   * - 0.5 ns
     - A shorter preset that still outlasts the currents' settling, at every corner and
       crossing.
   * - 0.1 to 0.35 ns
     - No preset, or one that ends before the currents have settled, at some corners.
       Without a preset the currents leave their 1% band for 0.05 to 0.19 us, and
       pulse_preset is missed.

A minimum PD width therefore remains, and the datasheet asks for 1 ns. A pulse that short
also reaches the op-amps' own power-down clamps, which no change in the bias cell can
outrun.

The whole converter was run through a 5 ns pulse at 1.5 us by ``make converter-pulse``,
outside CI. The figures are given with the datasheet's description of PD.

Not kept
--------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - MRR widened to 2 um
     - The reference stayed off after 1 ns and 2 ns pulses at tt and ff_hot, because the
       ramp still crossed the threshold too late.
   * - MSU's gate on VSS, so that the start-up is armed whenever PD is low
     - The reference restarted after every pulse, but pulses up to 2 ns gave no preset at
       tt and ff_hot, and MSU drew 1.0 to 1.8 uA into MSD while running.
   * - The same, with a 2/0.15 um device that empties the ramp while the start-up pulls
     - A full preset from 0.5 ns. The front-loop bench's operating point then failed at tt
       and ss_cold, and with MRR of 16 um and MSU armed it still failed at ss_cold, where
       the +0.8 V residue settled at 0.414 V with the op-amp's bias node at -0.73 V. The
       unchanged start-up converges there.
