Model characterisation
======================

The real-number model of the converter takes its parameters from transistor simulations of
the blocks at the corner and mismatch sample of the run that uses it. The command bench
``model`` runs ``scripts/model_parameters.py``, which runs five decks through the corner's
models and the bench's cells, fits the parameters, checks each against the range of a
working block and writes them to ``model_parameters.txt`` in the run folder, one
``name value`` line each in SI units. It also prints each parameter as a figure. The drawn
stage-1 core is simulated extracted from its layout, and every other block from its
schematic.

Decks
-----

Every transient starts at an operating point with both phases high and the latch clocks
low, which closes every signal switch, so that the summing nodes and the CMFB capacitors
start from defined levels and the bias cell from its running branch. The phases then run
as the clock generator makes them at 10 MHz, with 200 ps edges through 50 ohm, and the
first two samples are discarded. The input comes from 25 ohm a side, and the supplies and
references through 1 ohm.

======================  ==========================================================  ==========================================
Deck                    Circuit                                                     Parameters
======================  ==========================================================  ==========================================
``model_residue``       stage-1 MDAC with its bootstrapped switches, digits from    ``front_*``, ``stage_*``, ``half_*``,
                        the bench, driving a stage cell at full bias with 200 fF    ``mdac_tau``, the summing nodes'
                        units, then one at half bias with 100 fF units, loaded by   capacitances
                        a third
``model_flash``         stage-1 flash, loaded by the DAC switches and units of the  ``flash_trip_1`` to ``flash_trip_6``,
                        MDAC                                                        ``flash_tau``
``model_comparators``   a stage cell's comparators with their DAC and units, and    ``stage_trip_low``, ``stage_trip_high``,
                        the last flash                                              ``last_trip_1`` to ``last_trip_3``
``model_front_noise``   stage 1 amplifying, loaded by stage 2 sampling              ``front_noise``
``model_stage_noise``   ``ota_stage`` in the amplify networks of both unit sizes,   ``stage_noise``, ``half_noise``, the MIM
                        the kit's MIM constants, a poly resistor on 1 pF            constants for kT/C and capacitor mismatch
======================  ==========================================================  ==========================================

The script writes the input levels, the stage-1 digit lines, the flash input's ramps, the
clock period, the unit sides of the stage cells and the device probes of the summing nodes
into the run folder before the decks run. It reads the unit sides of stages 2 and 4 from
``spice/sicapo.spice``, and the stage-1 sampling units from the netlist that the run
simulates.

Residue transfers
-----------------

Each residue is read 1 ns before the early phase of the stage that takes it falls. With the
digit D and the input v of a stage, the ideal residue is u = 4 v - D VR for stage 1 and
u = 2 v - D VR for a stage cell, with VR = 0.8 V, and the measured residue is fitted as

    r = gain u + cubic u^3 + offset_D

by least squares. VR is the nominal one, so that any drop on the references falls into the
offsets. Seven stage-1 input levels, each followed by its mirror, put two in every digit
band, each at least 12.5 mV from the flash thresholds: 0.0375, 0.115, 0.2675, 0.3325, 0.485,
0.5325 and 0.7875 V. Their residues reach the two stage cells at least 50 mV from the stage
thresholds, so both cells decide digits of every value on their own, and each cell is
fitted against the residue that it took and the digit that its comparators chose. The
full-bias cell is loaded by a half-bias one, as stage 3 is, and the half-bias cell by
another, as stages 4 to 6 are.

Sampling lags
-------------

``mdac_tau`` and ``flash_tau`` are the times by which the held values of the stage-1 MDAC and
flash lag the input at the falling 0.9 V crossing of PH1E. A first-order network of that
time constant holds the same values for inputs well below its bandwidth. Two samples ramp
through zero at 25.1 mV/ns, the slope of a full-scale sine at 5 MHz, one rising and one
falling, so that an offset of the held values cancels. The MDAC's held values come from its
digit-0 residues through the fitted transfer. Each flash comparator's plates are read at
the end of the amplify phase and calibrated at +-50 mV, where every comparator decides as
it does on the ramps, and ``flash_tau`` is the mean of the six comparators.

Trip points
-----------

Each comparator's trip point is found by bisection, one probe a sample, over 160 mV about its
nominal threshold, from 75 mV below it to 85 mV above it, and the trip point is the final
bracket's middle. The brackets of the stage-1 flash and the last flash end 10 mV wide after
four probes each, and those of the stage comparators 2.5 mV wide after six. A trip point
5 mV off moves a stage-1 digit within the 100 mV of redundancy, and a code of the last flash
by 1/80 LSB at the input. The brackets lie half a step off the nominal thresholds, so that
a trip point there ends mid-bracket. A bracket that closes on an end of its range fails the
run. The six flash comparators take turns on the flash input, and the stage comparators and
the last flash take turns on inputs of their own. The last flash runs in the phases of a
stage that samples in phase 1, not in those of stage 8, so that it decides with the stage
comparators and the run takes fewer time steps.

Noise
-----

ngspice's devices are silent in a transient, so the noise figures are estimates from
``.noise`` at an operating point in the amplify phase. The output noise is integrated from
1 kHz, below the lowest bin of a 4096-point record at 10 MS/s, to 10 GHz, and divided by
the stage's gain of 4 or 2 times its fitted gain. Stage 1 is the drawn core with its
switches. A stage cell's DAC follows its comparators, which hold no decision at an
operating point, so each stage network is built from ``ota_stage`` and the kit's capacitors,
as the stage-loop bench builds it, and its figure holds the op-amp's noise only.

When the top-plate switch of a side opens, it leaves a charge noise of kT C_t on the summing
node, where C_t is the node's whole capacitance, and the stage refers that charge to its
input through the signal capacitance C_s. Each kT/C figure is therefore the root of
kT C_t / C_s^2 summed over the two sides, at the corner's temperature, differential and
referred to the stage's input.

C_s holds the sampling units of a side, four in stage 1 and two in a stage cell, and any
capacitor in the netlist from the summing node to a unit's own bottom plate, such as the
fringe that the extraction puts beside each MIM unit. Each unit is the kit's area
capacitance times its sides, each widened by the kit's side bias of that corner. C_t adds
every other capacitor on the node and the capacitance of each transistor terminal on it:
the gate capacitance (cgg) of the op-amp's input pair and the junction capacitance (capbd
or capbs) of the top-plate switch. The script finds these by following the summing nodes sp
and sn down through the levels of the netlist that the run simulates, which for the
extracted core is ``$SIGNOFF_NETLIST`` with its extracted capacitors, and for a stage cell
``spice/stage_cell.spice`` with ``ota_stage``. ``model_residue`` saves each transistor's
capacitance and reads it 2 ns before the stage's first ramp sample, at its operating point
in the sampling phase.

The run of commit 86d091e at tt found these capacitances on each side, the same on both
sides to within 2 fF. The noise of stage 1 is 7% above the 91.3 uV that its units alone
would give, and that of the half-bias cell 15% above.

===============  =======  ======  ================  ===========  =======  ========
Stage            Units    Fringe  Other capacitors  Transistors  C_t      kT/C
===============  =======  ======  ================  ===========  =======  ========
1, extracted     995 fF   47 fF   107 fF            109 fF       1257 fF  98.0 uV
cell, 200 fF     400 fF   0       33 fF             32 fF        465 fF   155.2 uV
cell, 100 fF     200 fF   0       33 fF             31 fF        264 fF   233.9 uV
===============  =======  ======  ================  ===========  =======  ========

The capacitor mismatch of a stage's gain is root 2 times the kit's MIM mismatch
coefficient over the widened side of a unit. A poly resistor of the kind that the bias cell
and ``ota_front`` use must show kT/C on 1 pF within 10%, or the run fails. The bias cell's
output device to the front op-amp must carry 5 to 60 uA at the front noise deck's operating
point, or the run fails, because at the cell's second, zero-current operating point the
front noise reads a fifth of its value.

Stages 2 to 7
-------------

Stages 2 to 7 share one characterisation, because each is a copy of the one stage cell.
Stages 2 and 3 take the residue transfer with its offsets, the op-amp noise and kT/C of the
full-bias cell with 200 fF units (``stage_*``), and stages 4 to 7 those of the half-bias
cell with 100 fF units (``half_*``). All six take the trip points of one stage cell's
comparators. Only the capacitor ratio is drawn for each stage on its own, in the model, from
``stage_cap_sigma`` or ``half_cap_sigma`` with the sample's seed. Stages 4 to 7 of the
model therefore carry the same offsets and trip points, and under mismatch they all hold the
draw of the one simulated cell.

Parameters
----------

==========================================  ========  =======================================================
Name                                        Unit      Content
==========================================  ========  =======================================================
``front_gain``, ``front_cubic``             1, 1/V^2  stage-1 residue transfer
``front_offset_m3`` to ``front_offset_p3``  V         stage-1 offsets at the residue for digits -3 to 3
``stage_gain``, ``stage_cubic``             1, 1/V^2  transfer of a stage cell at full bias with 200 fF units
``stage_offset_m1`` to ``stage_offset_p1``  V         its offsets at the residue for digits -1 to 1
``half_gain``, ``half_cubic``               1, 1/V^2  transfer of a stage cell at half bias with 100 fF units
``half_offset_m1`` to ``half_offset_p1``    V         its offsets at the residue for digits -1 to 1
``mdac_tau``, ``flash_tau``                 s         sampling lags of the stage-1 MDAC and flash
``flash_trip_1`` to ``flash_trip_6``        V         differential trip points of the stage-1 flash
``stage_trip_low``, ``stage_trip_high``     V         trip points of a stage cell's comparators
``last_trip_1`` to ``last_trip_3``          V         trip points of the last flash
``front_noise``, ``stage_noise``            V         op-amp noise, differential rms at the stage's input
``half_noise``                              V         the same for a stage cell at half bias
``front_ktc``, ``stage_ktc``, ``half_ktc``  V         sampling kT/C, differential rms at the stage's input
``stage_cap_sigma``, ``half_cap_sigma``     1         relative sigma of a stage's gain from its capacitors
==========================================  ========  =======================================================

Limits of the characterisation
------------------------------

The phases are sources at the clock generator's nominal timing, and ``clock_gen`` itself is
not simulated here. The full-bias cell is loaded as stage 3 is, so stage 2, which drives a
full-size stage 3, is not measured. Under mismatch the fitted stage gains already hold the
draw of the two measured cells, and the model draws ``stage_cap_sigma`` and
``half_cap_sigma`` for every stage on top of it. The noise of the stage cells is that of
``ota_stage`` alone. The switch capacitance in kT/C is its junctions', and its channel
charge is left out.
