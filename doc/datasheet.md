# Sicapo datasheet

Sicapo is a 10-bit, 10 MS/s pipelined analog-to-digital converter hard macro for SKY130 at
1.8 V. It converts one differential channel with a 1.6 Vpp input range, and a per-channel
power-down lets an unused channel draw almost nothing. No part of it is trimmed.

## Design

The first stage samples the input directly, with no sample-and-hold. A 2.5-bit MDAC with a
gain of 4 and a six-comparator flash sample the same input, each through its own
bootstrapped switches and top-plate switches. The two networks are scaled so that their
time constants match and both isolate their sample on the same early-phase edge. Each flash
comparator takes its threshold from the ratio of its input coupling capacitors to the
reference, so the flash draws no static reference current. The MDAC's op-amp is a
gain-boosted folded cascode with switched-capacitor common-mode feedback.

Six copies of one 1.5-bit stage cell with a gain of 2 follow, with 200 fF units in stages 2
and 3 and 100 fF units at half the op-amp current in stages 4 to 7. A 2-bit flash built from
the same comparator ends the pipeline. The conversion logic aligns the stage digits, adds
them with redundant-digit correction and raises the data-valid flag DV once the converter
has woken up.

```
 INP/INN ─┬─ boot switches ─ front MDAC (x4) ─ stage 2 ─ stage 3 ─ stage 4 … stage 7 ─ flash 8
          └─ boot switches ─ flash 1 (6 comparators)     (unit 200 fF in stages 2 and 3, 100 fF after)
 CLK ─ clock generator ─ phases and latch clocks           digits ─ sicapo_ctrl ─ D[9:0], DV
 PD ─ bias and common-mode generator ─ op-amp bias, VCM    VREFP/VREFN ─ every DAC and threshold
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.71 to 1.89 V | analog blocks |
| VDDD, VSSD | supply | 1.71 to 1.89 V | clock generator and logic |
| INP, INN | input | 0.9 V common mode, ±0.8 V differential full scale | signal |
| VREFP, VREFN | input | 1.30 V and 0.50 V | references, VR = VREFP − VREFN = 0.8 V |
| VCM | output | midpoint of VREFP and VREFN | common-mode level for the input driver |
| CLK | input | 10 MHz, 45 to 55% duty | high is the input sampling phase |
| PD | input | high powers down | powers down the analog blocks, stops the clock generator and resets the logic |
| D[9:0] | output | offset binary | output code |
| DV | output | high when D holds a valid code | data-valid flag |

The code is 512 for inputs from 0 to one LSB (1.5625 mV) and rises with INP − INN. An input
beyond full scale gives 0 or 1023 and never folds back.

## Timing

| Parameter | Value | Note |
|---|---|---|
| Clock frequency | 10 MHz | the design point of every budget |
| Clock duty | 45 to 55% | high is the sampling phase |
| Sampling instant | 0.31 to 0.40 ns after the falling edge of CLK | aperture delay, from CLK's mid-supply crossing at the pin to the instant the MDAC holds its sample |
| Latency | 4.5 clock periods | from the sampling edge to the rising CLK edge that updates D |
| D valid | one clock period | from that rising edge to the next |
| Wake-up | 1.65 to 1.75 us | from the falling edge of PD to the rising edge of DV, 18 edges of the logic clock |

The aperture delay is the clock generator's delay from CLK to the early phase PH1E, 0.65 to
1.01 ns, less the time by which the MDAC isolates its sample before PH1E crosses
mid-supply, 0.25 to 0.70 ns. Both were read from the sampling deck's runs at tt, ss_cold and
ff_hot that `make converter-pulse` made on commit 823931d, and the shortest delay is that
at ss_cold.

A sample taken on a falling CLK edge appears on D after the fifth rising edge that follows.
D and DV change together on the rising edge of CLK, after the clock generator's delay, so a
receiver should capture them on the falling edge of CLK.

## Power-down and wake-up

PD is asynchronous. While it is high, every bias branch, the start-up circuit, the VCM
buffer and the clock generator are off, the bootstrapped switches are open, and the logic
holds D at 0 and DV low. VCM is then held only by its on-chip decoupling capacitor, so it
drifts with leakage and must not be loaded in power-down. The bias generator presets it
again when PD falls. PD must be held high until both supplies are valid, because the
logic is reset only by PD and the bias generator starts from its power-down state.

When PD falls, the bias generator starts and presets the common-mode feedback capacitors and
VCM, the op-amps settle and the pipeline fills. DV rises after a fixed count of clock
cycles from the release. The logic counts 18 rising edges of its clock, which is CLK
gated by PD, and DV rises with the code of the last one. The count covers the latest
wake-up of the transistor benches, 1.45 us at ss_cold with an input alternating between
+0.78 V and −0.78 V and PD released on a falling CLK edge, and two clock periods of margin. A release while CLK is high gives the
gated clock a short first edge that counts too, so DV rises 1.65 to 1.75 us after the
release, depending on the clock phase. Every code while DV is high is within 1 LSB of
its settled value at every corner, for a DC input and for an input alternating between
+0.78 V and −0.78 V from one sample to the next (rows valid_codes and valid_codes_swing).
A PD pulse clears DV at once and restarts the count when it ends, and it must last at
least 1 ns. The bias generator empties its preset ramp within 1 ns of PD's rise, so such a
pulse restarts the reference and presets the op-amps again, as a long power-down does. In
the bias_pulse bench at commit 823931d (`make pulse-widths`), pulses from 1 ns to 1 us gave
at least 98% of a long power-down's preset at every corner, while pulses of 0.3 ns or
shorter gave no preset, or one that ended before the bias currents had settled. The whole
converter, run through a 5 ns pulse on the same commit by `make converter-pulse`, gave 16
codes with DV that lay within 0.64 LSB of a gain and offset fit at every corner.

The wake-up is the time from the release of PD to the first code within 1 LSB of its
settled value. With the specification's DC input of +0.4 V (row wakeup) the stage-1
residue is 4 × 0.4 − 2 × 0.8 = 0 V, and so is every later residue, so the code is right as
soon as the flash and the last stage decide, whether or not the op-amps, their common-mode
feedback and VCM have settled. That figure is the pipeline's latency after the first
samples, not the analog wake-up. With the input alternating between +0.78 V and −0.78 V
(row wakeup_swing) every stage carries a large residue, and the figure shows the analog
wake-up. The stretch row wakeup_swing_fast holds it to 1 us.

At ss_cold the analog wake-up is set by the bias generator's preset time. PRE holds every
CMFB capacitor at its preset level until a ramp capacitor, charged by a fraction of the
reference current, crosses an inverter's threshold. Both the capacitor and the resistor that
sets the current are high at ss_cold, so PRE falls 0.83 us after the release there, against
0.62 us at tt. No code comes within 1 LSB while PRE is high, so the wake-up is the preset
time, the wait for a sampling edge and the latency of 4.5 periods. In a run of the
wakeup_swing deck at ss_cold on commit da0cf42 that saved PRE and the stage outputs as well,
the first sample taken after PRE fell was the first within 1 LSB, and the wake-up was
1.38 us. With the front op-amp resized for headroom (the run named below) the sample taken
6 ns before PRE falls is within 1 LSB as well, and the wake-up is 1.28 us at ss_cold and
1.08 us at tt. In the da0cf42 run the output common mode of stage 2 was still 0.25 V below
VCM at the first good sample and rose over the following microseconds, which the
differential residues reject.

## Electrical characteristics

Conditions are 10 MS/s, VREFP = 1.30 V and VREFN = 0.50 V, the input driven from 25 Ω a
side, the clock through 50 Ω with 100 ps edges, and the references and supplies through
1 Ω. The corners are

| Corner | Devices | Supplies | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 °C | typical |
| ss_cold | slow | 1.71 V | −20 °C | high |
| ff_hot | fast | 1.89 V | 85 °C | low |

The table below is written by `scripts/results_table.py` (`make tables`) from the figures of
the whole run of `.ci/run` on a clean clone of commit 3a95077 on 2026-12-22. Each row is
judged at every corner unless the specification names fewer, and the margin is the worst
distance inside the limit over the corners.

<!-- results table, generated by scripts/results_table.py; do not edit by hand -->
Configuration sicapo:

| Row | Limit | Unit | tt | ss_cold | ff_hot | Margin | From | Status |
|---|---|---|---|---|---|---|---|---|
| sndr | at least 56 | dB | 59.6 | 59.4 | 59.2 | 3.18 | model on schematic blocks, worst of 3 samples | met |
| sfdr | at least 72 | dB | 81.3 | 81.8 | 78.2 | 6.17 | model on schematic blocks | stretch, printed only |
| conversion_typical | at most 2 | LSB | 0.523 |  |  | 1.48 | schematic | met |
| conversion | at most 2 | LSB | 0.523 | 0.439 | 0.552 | 1.45 | schematic | met |
| model_agreement | at most 2 | dB | 1.39 | 0 | 1.39 | 0.609 | schematic | met |
| power | at most 11 | mW | 3.01 |  |  | 7.99 | schematic | met |
| wakeup | at most 2 | us | 0.651 | 0.651 | 0.651 | 1.35 | schematic | met |
| wakeup_fast | at most 1 | us | 0.651 | 0.651 | 0.651 | 0.349 | schematic | stretch, printed only |
| powerdown_current | at most 5 | uA |  |  | 0.56 | 4.44 | schematic | met |
| residue_error | at most 0.8 | mV | 0.212 | 0.208 | 0.265 | 0.535 | schematic | met |
| loop_gain | at least 72 | dB | 87 | 87.9 | 82.9 | 10.9 | schematic | met |
| front_phase_margin | at least 60 | deg | 81.9 | 88.4 | 76.6 | 16.6 | schematic | met |
| front_cm_phase_margin | at least 45 | deg | 93.8 | 100 | 92.8 | 47.8 | schematic | met |
| booster_phase_margin | at least 45 | deg | 61.2 | 63.6 | 59.5 | 14.5 | schematic | met |
| stage_phase_margin | at least 60 | deg | 66.4 | 66.5 | 61.4 | 1.41 | schematic | met |
| stage_cm_phase_margin | at least 45 | deg | 83.1 | 78.7 | 87.3 | 33.7 | schematic | met |
| vcm_phase_margin | at least 45 | deg | 97.1 | 97.2 | 97.2 | 52.1 | schematic | met |
| bias_startup | at most 1 | us | 0.195 | 0.209 | 0.119 | 0.791 | schematic | met |
| logic_failures | at most 0 | count | 0 |  |  | 0 | configured | met |
| logic_reset | at most 0 | count | 0 |  |  | 0 | configured | met |
| flow_setup_slack | at least 0 | ns | 9.73 |  |  | 9.73 | configured | met |
| flow_hold_slack | at least 0 | ns | 0.191 |  |  | 0.191 | configured | met |
| flow_violations | at most 0 | count | 0 |  |  | 0 | configured | met |
| threshold_digits | at most 0 | count | 0 | 0 | 0 | 0 | schematic | met |
| wakeup_late_codes | at most 0 | count | 0 | 0 | 0 | 0 | schematic | met |
| wakeup_swing | at most 2 | us | 1.08 | 1.28 | 0.876 | 0.724 | schematic | met |
| wakeup_swing_fast | at most 1 | us | 1.08 | 1.28 | 0.876 | -0.276 | schematic | stretch, missed at tt, ss_cold, printed only |
| wakeup_swing_late_codes | at most 0 | count | 0 | 0 | 0 | 0 | schematic | met |
| valid_codes | at most 0 | count | 0 | 0 | 0 | 0 | schematic | met |
| valid_codes_swing | at most 0 | count | 0 | 0 | 0 | 0 | schematic | met |
| sndr_typical | at least 56 | dB | 60.2 |  |  | 4.23 | model on schematic blocks | met |
| stage_loop_gain | at least 58 | dB | 59.9 | 59.2 | 59.6 | 1.16 | schematic | met |
| bias_front_current | at least 14.5 and at most 27.3 | uA | 19.4 | 14.6 | 27.3 | 0.0308 | schematic | met |
| bias_stage_current | at least 7.2 and at most 13.7 | uA | 9.71 | 7.29 | 13.6 | 0.0515 | schematic | met |
| pulse_restart | at most 1 | % | 0.0361 | 0.0391 | 0.0118 | 0.961 | schematic | met |
| pulse_preset | at least 0 | us | 0.472 | 0.638 | 0.311 | 0.311 | schematic | met |
| front_gain_error | at least -0.2 and at most 0.2 | % | -0.0633 | -0.0985 | -0.0693 | 0.102 | schematic, worst of 3 samples | met |
| front_offset | at least -15 and at most 15 | mV | -2.36 | -2.23 | -2.58 | 12.4 | schematic, worst of 3 samples | met |
| sampling_skew | at least -20 and at most 20 | mV | -0.402 | -2.98 | 0.183 | 17 | schematic | met |
| plate_reset | at most 1 | mV | 0.0991 | 0.222 | 0.0175 | 0.778 | schematic | met |
| threshold_settling | at most 3 | mV | 1.77 | 1.98 | 0.98 | 1.02 | schematic | met |
| flash_trip_error | at most 80 | mV | 25.5 | 22.5 | 31.5 | 48.5 | schematic, worst of 3 samples | met |
| stage_trip_error | at most 200 | mV | 15.8 | 13.2 | 22.3 | 178 | schematic, worst of 3 samples | met |

Configuration front_core:

| Row | Limit | Unit | tt | ss_cold | ff_hot | Margin | From | Status |
|---|---|---|---|---|---|---|---|---|
| residue_error | at most 0.8 | mV | 0.202 | 0.181 | 0.244 | 0.556 | layout | met |
<!-- end of results table -->

The column From says where each figure comes from. Schematic means that the bench simulated
every block from its schematic with the kit's junction areas and estimated wire loads,
layout means that the drawn front MDAC core was simulated as extracted from its layout
(capacitance only) with the other blocks from their schematics, and model means the
real-number model whose parameters were simulated in the same run from blocks of that kind.
A row with mismatch samples shows its worst sample at each corner.

The SNDR and SFDR come from the real-number model on a −1 dBFS sine at 983/4096 of the
clock, 4096 coherent points. Its parameters are simulated at the same corner and mismatch
sample: each stage's residue transfer at real timing (the drawn front core extracted), each
comparator's trip point, the two sampling networks' time constants, and the noise. The
noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient: the op-amp noise of each amplify network is integrated from `.noise`
and kT/C comes from each summing node's whole capacitance at the corner's temperature, its
sampling units, the extracted wiring, the input pair's gates and the switch junctions, and
both are added to the model as seeded Gaussian terms. The row model_agreement holds the model to the
transistors on the converter bench's own 16 samples, with the model's noise off.

## Integration notes

**Input driver and VCM.** Each input sees the stage-1 MDAC's four 250 fF units and the
flash's coupling capacitors through bootstrapped switches during the sampling phase, and
the charge of the previous sample when the phase begins. The driver must settle that step
within the sampling phase. The figures above were taken with 25 Ω a side. VCM is the
midpoint of the references, buffered on chip for the macro's own use, and should set only
the common-mode input of a driver, with no DC load.

**References.** VREFP and VREFN feed every DAC capacitor and every comparator's threshold
capacitors, and their switches draw charge at every clock edge. The figures above were taken
with each reference driven through 1 Ω from an ideal source, so the reference driver and its
decoupling at the pins must hold each reference within a small part of an LSB (1.56 mV
differential) by the end of each half period.

**Clock.** The converter is specified from 45 to 55% duty, at which the plate reset and
threshold settling rows are simulated. Clock jitter adds to the sampling instant directly,
because there is no sample-and-hold.

**Supplies.** VDDD follows VDDA over the same range. Both must be valid while PD is high.

## Curves

The plots are drawn by `scripts/datasheet_plots.py` and `scripts/model_histogram.py` from
the runs named under each one (`make datasheet-plots`).

![Model spectrum](model_spectrum.png)

The model's spectrum of the −1 dBFS sine at 983/4096 of the clock, 4096 points, with the noise terms on, at ff_hot in mismatch sample 2 of the whole run named
above, the lowest SNDR of its nine samples.

![Model DNL and INL](model_linearity.png)

DNL and INL of the model from a sine histogram of 2^17 points, 2.5% beyond full scale, with
the parameters and the seed of the same sample (`make histogram`). That run gave a DNL from −0.24 to +0.34 LSB, an INL of at most
0.61 LSB and no missing code. The noise terms were on, so the DNL holds noise as well as
the steps of the transfer.

![Stage-1 residue](front_residue.png)

The stage-1 residue at the end of the amplify phase against the input, from the residue
bench at ss_cold in the whole run, with the extracted core. The grey lines are the flash
thresholds.

![Wake-up](wakeup_swing.png)

Wake-up from a long power-down at ss_cold with the input alternating between +0.78 V and
−0.78 V, from the wake-up bench in the whole run. The lower plot shows each sample's code
from the moment it leaves the output register.

![Layout of the front MDAC core](front_core_layout.png)

The drawn front MDAC core, from `layout/front_core.tcl` (`make plots`).

## Verification

Every figure above was simulated in the whole run named with the results table, at the
three corners, and the mismatch rows at three fixed-seed samples a corner. The logic runs as
gates synthesised from the RTL in the transistor benches, and as kit cells at transistor
level in the power-down bench. Its self-checking bench drives the model with ideal
parameters through sines, ramps, levels up to ±2 V, PD pulses in mid-conversion and pulses
shorter than a clock period, and checks every code and DV. The reset test in Icarus starts
every register unknown. The bias_pulse bench gives the running bias generator a 5 ns PD
pulse with each output feeding its own op-amp, and holds the output currents and the new
preset. The kit's OpenROAD flow routes the logic and times it at the slow
and fast cell corners with a 5% derate, using the platform's nominal wiring parasitics at
both corners. Four planted faults, one in the flash's sampling switches, one in the stage
cell's capacitors, one in the logic's wake-up count and one in the core's layout, are each
caught by the row that guards them in the same run.

These were not simulated. No transistor run converts an input beyond full scale, which the
logic bench covers through the model alone. No bench ramps the supplies, and PD must be
held high until both supplies are valid, as described under power-down. Clock jitter and the noise of
the comparators are not in the model. Open items, with their reasons, are listed in
`signoff/pending`.
