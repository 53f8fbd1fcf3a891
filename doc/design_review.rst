Design review
=============

The plan was reviewed before design work against the specification alone. Each finding
below is a failing case worked through the plan, with the fix now in the design and the
bench or run that shows it. The last column says whether that run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A threshold network holds the input less its threshold only after its bottom plates
       reach the references in the next phase. A latch fired at the end of sampling decides
       on charge injection, and at +0.6 V a wrong digit of -3 would give a 4.8 V residue.
     - serious
     - Every latch clock rises 0.5 ns into its stage's amplify phase, after the plates settle.
     - Residue bench, ``wrong_digits`` for levels 5 mV either side of each threshold. Runs.
   * - 2
     - At +0.4 V the stage-1 residue is zero, so an unsettled op-amp still gives settled
       codes, and a valid-flag count taken from that run alone can flag wrong codes.
     - serious
     - Two wake-up benches run +0.4 V and an input alternating between +0.78 V and -0.78 V,
       and each prints every code after wake-up that lies more than 1 LSB from settled.
     - Benches wakeup and wakeup_swing, ``late_codes``, rows of the project's own, and
       ``valid_late_codes`` after DV, rows ``valid_codes`` and ``valid_codes_swing``. Run.
   * - 3
     - Bias, VCM and CMFB recovery were budgeted in parallel, but VCM needs the bias and the
       CMFB capacitors lose their charge in power-down.
     - serious
     - Serial budget of 1.7 us. The bias cell raises PRE until the reference and VCM have
       started, and PRE presets every CMFB capacitor. The bench starts from the power-down
       operating point.
     - Benches wakeup and wakeup_swing at every corner. Run.
   * - 4
     - A monotonic ramp never loads stage 2 with the 0.98 V residue step that the sine makes.
     - serious
     - Each residue level follows its mirror level, levels stay clear of the thresholds, and
       the ideal residue uses the digit the flash chose.
     - Residue bench at every corner. Runs.
   * - 5
     - On a 16-sample record one code moved by one LSB changes SNDR by 3 to 5 dB, so the
       model cannot agree within 2 dB on a different record.
     - serious
     - The model runs on the transistor run's own sampled inputs. The sine starts at
       0.22 rad.
     - Converter bench, ``sndr_gap_db``, row ``model_agreement``. Runs in CI.
   * - 6
     - Settling sized at tt leaves 1.24 mV at ss_cold against 0.8 mV.
     - serious
     - Front loop unity gain of at least 30 MHz at ss_cold into a load that counts the CMFB
       capacitors and drains.
     - Front-loop bench (``ugf_mhz``) and residue bench at ss_cold. Run.
   * - 7
     - Characterising every block for each mismatch sample takes 132 CPU minutes.
     - serious
     - Nominal characterisation once a run, and only the front residue and a comparator
       bank under each draw.
     - CI time of a whole run, recorded in the README. Each mismatch sample is a run of its
       own under signoff, so the model bench characterises every block in each run, and the
       blocks are simulated for the fewest cycles that the fits need.
   * - 8
     - The front op-amp's offset reaches the residue as 1.2 times its value.
     - minor
     - The residue error keeps any offset, and the bench prints the offset beside it.
     - Residue bench, ``offset_mv``. Runs.
   * - 9
     - The comparator offset budget ignored the threshold network's gain of about 0.68.
     - minor
     - 10 mV rms at the comparator itself.
     - Thresholds bench, rows ``flash_trip_error`` and ``stage_trip_error``, and the model
       bench's trip points under each sample's draw. Run in CI.
   * - 10
     - The digit sum spans exactly 0 to 1023, so an out-of-range flag could never rise.
     - minor
     - No out-of-range flag. An input beyond full scale saturates at 0 or 1023.
     - Logic bench through the model at +-0.9 V, +-1.2 V and +-2.0 V, row
       ``logic_failures``. Runs in CI. No transistor run at +1.0 V is built.
   * - 11
     - 86 dB of op-amp gain with 0.1 pF more at the summing node gives 71.7 dB of loop gain.
     - minor
     - At least 90 dB of op-amp gain and 0.3 pF of summing-node parasitics in the budget.
     - Front-loop bench, ``dc_gain_db``. Runs.
   * - 12
     - With the clock running in power-down the clock generator and comparators draw
       about 390 uA.
     - minor
     - PD stops the clock generator. The bench holds the clock high and then low.
     - Power-down bench. Runs.
   * - 13
     - Stages 4 to 7 run at half bias with the same device capacitance, so their margin is
       lower than stage 2's.
     - minor
     - The stage-loop bench runs each distinct case and reports the worst.
     - Stage-loop bench. Runs.

A second reading of the plan found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The data-valid flag rises after a fixed count. A change that delays settling at
       +-0.78 V beyond the count's margin raises it on wrong codes, and no row fails.
     - serious
     - Rows of the project's own, ``valid_codes`` and ``valid_codes_swing``, allow no code
       after the flag that lies more than 1 LSB from settled, in either wake-up case, at every
       corner.
     - Benches wakeup and wakeup_swing at every corner. Run in CI.
   * - 15
     - Stage 3 has full bias and a half-size load, and stage 7 drives only the last flash, so
       a margin taken at stage 2 and stage 4 alone misses the worst amplifier.
     - minor
     - The stage-loop bench runs stages 2, 3, 4 to 6 and 7 and reports the worst.
     - Stage-loop bench. Runs.
   * - 16
     - With PD tied low the supplies ramp with the clock running, and the logic's wake-up
       counter may start at its final value, so the valid flag rises before the converter
       has settled.
     - serious
     - PD must be held high until both supplies are valid, as the port table of the
       datasheet states. PD resets the logic asynchronously.
     - Stated in the datasheet. No bench ramps the supplies with PD low yet.

A review of the first cut, made by reading its netlists and by probe runs of single devices
at the corners, found eight more cases. Each is repaired at its cause, and the figures of
the rows named below are in the results tables of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Each flash comparator's top plates were reset to VCM by one 0.42 um low-threshold
       device, about 150 kohm at ss_cold. A plate kicked 0.6 V above VCM kept about 0.2 V at
       the end of the phase, so the flash remembered the previous sample.
     - serious
     - Two low-threshold devices of 5.5 to 6.1 um in series reset each stage-1 plate, and
       1.5 um devices those of the stage cells and the last flash. Failure note
       ``flash_plate_reset``.
     - Plates bench, row ``plate_reset``, with the input alternating between +0.8 V and
       -0.8 V, at every corner. Runs in CI.
   * - 18
     - The flash and the MDAC sampled through networks of different time constants, about
       0.6 ns against 0.08 ns at tt and several ns against 0.3 ns at ss_cold.
     - serious
     - Each flash reset switch is the MDAC's summing-node switch scaled to its plate, with
       its width tuned so that the plate is isolated when the summing node is. Failure note
       ``flash_sampling_skew``.
     - Sampling bench, row ``sampling_skew``, with a full-scale sine at half the clock rate,
       at every corner. Runs in CI, with the planted fault ``flash_reset_width``.
   * - 19
     - The stage-1 threshold plates, 48 fF and more, were driven by 1 um and 2 um devices
       and were still moving when LAT2 fired.
     - serious
     - Drivers of 48 um and 12 um, and a plate short of a 64 um low-threshold device and a
       96 um PMOS. Failure note ``flash_threshold_settling``.
     - Plates bench, row ``threshold_settling``, residue bench, row ``threshold_digits``, and
       thresholds bench, rows ``flash_trip_error`` and ``stage_trip_error``, at every
       corner. Run in CI.
   * - 20
     - The front-loop bench fed the op-amp an ideal 20 uA, an ideal VCM and an ideal load,
       and read the loop at zero residue alone.
     - serious
     - The bench feeds the op-amp from the bias cell, loads it with stage 2 and reads the
       loops at 1 mV and at +-0.8 V of residue, taking the worst. Rows
       ``bias_front_current`` and ``bias_stage_current`` bound the currents that the loops
       are read at. Failure notes ``loop_bench_zero_current_state`` and
       ``loop_bench_operating_point_solver``.
     - Front-loop bench, rows ``loop_gain`` to ``booster_phase_margin``, and bias bench, at
       every corner. Run in CI.
   * - 21
     - The front core's estimated wiring was 60 fF a summing node, below the plan's 0.3 pF,
       and no MIM bottom-plate parasitic was estimated.
     - serious
     - The core is drawn, and every bench that holds it in the converter's configuration
       simulates it extracted. The front-loop bench, which needs the schematic core for its
       probes, estimates 0.3 pF a summing node and 15 fF a bottom plate.
     - Residue, converter and wake-up benches on the extracted core, and core_residue in the
       front core's own configuration. Run in CI.
   * - 22
     - No mismatch was simulated, and MIM arrays written with m alone took one draw at the
       sigma of a single unit.
     - serious
     - Every MIM array passes mult with m, and the comments say where m is kept. Failure
       note ``mim_array_mismatch``.
     - Mdac_mismatch and thresholds benches, three fixed-seed samples at every corner, rows
       ``front_gain_error``, ``front_offset``, ``flash_trip_error`` and
       ``stage_trip_error``. Run in CI.
   * - 23
     - The code error read the input at the 0.9 V crossing of PH1E, after the top-plate
       switch had opened, so part of each corner's error was the edge's shape.
     - serious
     - The converter bench first runs the sampling deck at its corner and reads each
       input at the instant the MDAC's sampling network is isolated there. The gain and
       offset fit and the limit are unchanged.
     - Converter bench, ``mdac_delay_ns`` printed beside ``code_error_lsb``, at every
       corner. Runs in CI.
   * - 24
     - Lesser findings: stage-loop gain at ff_hot below the plan's 58 dB, no row on the
       bias current's spread, the power-down current read too soon after PD, comparator
       outputs into unloaded XSPICE bridges, "trim" names in ota_front, wrong comments and
       style.
     - minor
     - A wider stage op-amp input pair and longer CMFB sinks, with the row
       ``stage_loop_gain``. Rows ``bias_front_current`` and ``bias_stage_current``. The
       power-down current is read 20 us into each clock state, with Gear integration
       (failure note ``powerdown_trapezoidal_ringing``). Each XSPICE input is loaded by kit
       inverters for the gates it drives. The booster's control node is named as such,
       and the comments and names were corrected.
     - Stage-loop, bias and power-down benches, and the converter and wake-up benches for
       the loaded bridges. Run in CI.

Building the data-valid flag found one more case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The logic's clock is CLK gated by PD. A release while CLK is high gives it a short
       first edge, which the reset synchroniser counts, so DV rose one period early and kept
       one period of the wake-up margin in place of two.
     - minor
     - The count takes 18 edges, two periods after the latest wake-up even when the first
       edge is short.
     - Wake-up benches, rows ``valid_codes`` and ``valid_codes_swing``, and the logic bench,
       which checks DV at the 18th edge, with the planted fault ``wake_count_preset``. Run in
       CI.

A review of the landed converter, made from its netlists, its layout script and the folders
of a whole run, found five more cases and several lesser ones.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - At +0.4 V the stage-1 residue is 4 x 0.4 - 2 x 0.8 = 0, and so is every later
       residue, so the code is 767 or 768 whether or not the op-amps, the CMFB and VCM
       have settled. The row wakeup read 0.651 us at every corner, the pipeline's latency
       after the second sample, and the stretch row wakeup_fast was printed as met on that
       figure alone.
     - serious
     - The locked row keeps the specification's definition. The README and the datasheet
       say what each wake-up figure shows, and the stretch row ``wakeup_swing_fast`` holds
       the wake-up with the input alternating between +0.78 V and -0.78 V to 1 us. The
       datasheet gives what sets that wake-up at ss_cold, the bias cell's preset time.
     - Wake-up benches, rows ``wakeup``, ``wakeup_swing`` and ``wakeup_swing_fast``, at
       every corner. Run in CI.
   * - 27
     - Both wake-up benches released PD on a falling CLK edge, so the release while CLK is
       high, with the short first edge that the DV count allows for, never ran on
       transistors.
     - serious
     - The swing bench releases PD at 175 ns, halfway through a high CLK phase, and the
       hold bench on the falling edge, so the two benches cover both phases with no extra
       run.
     - Wake-up swing bench, rows ``valid_codes_swing`` and ``wakeup_swing_late_codes``, at
       every corner. Run in CI.
   * - 28
     - The MIM array was common-centroid only between the P and N sides. Within a side, Cf
       and each DAC unit sat at single, different positions, so a linear gradient g across
       the array gave a gain error of about +0.5 g and an error of about g on the C2 and C3
       steps, of the same sign on both sides.
     - serious
     - Each 250 fF capacitor is two 11 x 5.5 um parts placed point-symmetrically about the
       array centre, in a checkerboard of P and N parts inside the dummy ring. The layout
       script prints each capacitor's centroid offset, and ``doc/front_core_layout.rst``
       gives them. Failure note ``front_array_gradient``.
     - ``make layout`` prints the offsets. DRC, LVS and ``core_residue`` in the front core's
       configuration, and the residue bench. Run in CI.
   * - 29
     - Lesser findings: the model's kT/C counted only the four nominal MIM units of a side;
       the datasheet did not say that VCM floats in power-down; the model's characterisation
       page did not say that stages 2 to 7 share one characterisation; the sampling skew was
       measured at zero crossings only, while the outer flash comparators decide at
       +-0.5 V; ``front_core.spice`` opened by summarising itself, and several decks explained
       in paragraphs what a label would say.
     - minor
     - kT/C takes each summing node's whole capacitance from the simulated netlist and its
       operating point (``doc/model_characterisation.rst``). The datasheet says that VCM is
       held only by its decoupling in power-down. The page says that stages 2 to 7 share one
       characterisation and draw only their capacitor ratios. The sampling bench also passes
       a sine through +-0.5 V at its slope there, and the row takes the worst skew (failure
       note ``sampling_skew_outer_thresholds``). The comments were shortened.
     - Model bench, rows ``sndr`` and ``sndr_typical``, and sampling bench, row
       ``sampling_skew`` with the planted fault ``flash_reset_width``. Run in CI.

A bench that pulses PD while the bias generator runs found one more case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - A PD pulse of a few nanoseconds left the preset ramp full and the reference off.
     - serious
     - PD empties the preset ramp within 1 ns, before the reference can collapse.
     - Bias pulse bench, rows ``pulse_restart`` and ``pulse_preset``. Run in CI.
