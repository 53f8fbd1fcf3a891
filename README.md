# Sicapo

Sicapo is a 10-bit, 10 MS/s pipelined ADC hard macro for SKY130 at 1.8 V. It digitises one
shaped calorimeter channel with a 1.6 Vpp differential input. The first stage samples the
input directly, with no sample-and-hold: a 2.5-bit MDAC and a six-comparator flash sample
the same input through bootstrapped switches of one size, each loaded by 250 fF, and through
top-plate switches scaled to their plates, so the two paths sample at the same instant. The
flash thresholds come from the comparators' input coupling capacitors, and no resistor
string is used anywhere. Six copies of one 1.5-bit stage cell and a 2-bit flash follow. The
conversion logic aligns the stage digits and adds them with redundant-digit correction.
Nothing is trimmed.

```
 INP/INN ─┬─ boot switches ─ front MDAC (x4) ─ stage 2 ─ stage 3 ─ stage 4 … stage 7 ─ flash 8
          └─ boot switches ─ flash 1 (6 comparators)     (unit 200 fF in stages 2 and 3, 100 fF after)
 CLK ─ clock_gen ─ PH1, PH1E, PH2, PH2E, LAT1, LAT2        digits ─ sicapo_ctrl ─ D[9:0], DV
 PD ─ bias ─ IBIAS of each op-amp, VCM, PRE                VREFP/VREFN ─ every DAC and threshold
```

## Results

The figures below come from a whole `signoff run signoff/sicapo.toml` on a clean clone on
2026-12-20, and the residue figures from `signoff sim` runs of the residue bench at each
corner on the same day, because that bench then used a tighter tolerance and ran past its
time limit in the whole run. Every figure is from the schematic (transistors with the kit's
junction areas and estimated wire loads). No layout is drawn yet and the model is not built
yet, so no figure comes from an extracted layout or from the model.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion_typical, code error (LSB) | at most 2 | 1.65 | | | met |
| conversion, code error (LSB) | at most 2 | 1.65 | 9.99 | 1.28 | missed at ss_cold |
| power (mW) | at most 11 | 2.97 | 2.10 | 4.40 | met at tt, where it is judged |
| wakeup, +0.4 V (us) | at most 2 | 0.65 | 0.65 | 0.65 | met |
| wakeup_fast, stretch (us) | at most 1 | 0.65 | 0.65 | 0.65 | met |
| powerdown_current (uA) | at most 5 | | | 0.73 | met |
| residue_error (mV) | at most 0.8 | 0.26 | 16.9 | 0.12 | missed at ss_cold |
| loop_gain (dB) | at least 72 | 84.9 | 86.3 | 78.0 | met |
| front_phase_margin (deg) | at least 60 | 86.8 | 87.2 | 86.2 | met |
| front_cm_phase_margin (deg) | at least 45 | 86.3 | 87.2 | 86.6 | met |
| booster_phase_margin (deg) | at least 45 | 60.2 | 62.1 | 59.9 | met |
| stage_phase_margin (deg) | at least 60 | 66.3 | 65.5 | 62.8 | met |
| stage_cm_phase_margin (deg) | at least 45 | 73.4 | 79.3 | 76.0 | met |
| vcm_phase_margin (deg) | at least 45 | 97.1 | 97.2 | 97.2 | met |
| bias_startup (us) | at most 1 | 0.20 | 0.27 | 0.12 | met |
| threshold_digits, project row (count) | at most 0 | 4 | 4 | 2 | missed |
| wakeup_late_codes, project row (count) | at most 0 | 0 | 0 | 0 | met |
| wakeup_swing, project row (us) | at most 2 | 1.05 | 1.85 | 0.85 | met |
| wakeup_swing_late_codes, project row (count) | at most 0 | 0 | 0 | 0 | met |

The transistor SNDR of the 16-sample record is 62.3 dB at tt and ff_hot and 42.1 dB at
ss_cold; it is printed beside the code error and judged by no row until the model exists.
The rows sndr, model_agreement, the logic and flow rows and the data-valid rows have no
bench yet and stand in `signoff/pending` with every other open item. The stretch row sfdr
gates nothing and waits for the model.

## Running it

The kit must lie under `$PDK_ROOT` (sky130A), and the tools ngspice, xschem, Yosys and
`signoff` must be on the path. `signoff` is the project's sign-off command; only a
run whose last line is SIGNOFF PASS is signed off.

The main job converts the 16-sample sine at the typical corner and prints each sample's input
and code, then the figures:

    make converter

The tests, which are also what CI runs:

    make all test && signoff run signoff/sicapo.toml

`make bench BENCH=residue CORNER=ss_cold` runs any bench at one corner. The rows that are not
met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.71 to 1.89 V | analog blocks |
| VDDD, VSSD | supply | same range | clock generator and logic |
| INP, INN | input | 1.6 Vpp differential about 0.9 V | signal, full scale ±0.8 V differential |
| VREFP, VREFN | input | 1.30 V and 0.50 V | references, VR = 0.8 V |
| VCM | output | midpoint of VREFP and VREFN | common mode for the input driver |
| CLK | input | 10 MHz, 45 to 55% duty | high is the input sampling phase; the sample is taken on the falling edge |
| PD | input | high powers down | resets the logic asynchronously; must be held high until both supplies are valid |
| D[9:0] | output | offset binary | code 512 is the first code above zero input |
| DV | output | | data-valid flag, not built yet and held low |

A sample taken on a falling CLK edge appears on D after the fifth rising edge that follows,
4.5 periods later, and holds for one period.

## Design

| Block | Source | Content |
|---|---|---|
| boot_switch | `xschem/boot_switch.sch` | bootstrapped NMOS sampling switch for one 250 fF unit, gate tied low in power-down |
| ota_front | `xschem/ota_front.sch` | gain-boosted folded cascode with two boosters and switched-capacitor CMFB |
| ota_stage | `xschem/ota_stage.sch` | folded cascode with switched-capacitor CMFB, full or half bias from its IBIAS |
| comparator | `xschem/comparator.sch` | dynamic latch with kick-back isolation and SR output latch |
| bias | `xschem/bias.sch` | constant-gm reference with start-up and power-down, VCM buffer, PRE |
| front_core | `spice/front_core.spice` | stage-1 MDAC: eight 250 fF MIM units, their switches and ota_front |
| flash_front | `spice/flash_front.spice` | stage-1 flash with its threshold capacitors |
| stage_cell | `spice/stage_cell.spice` | 1.5-bit stage, unit capacitor a parameter |
| flash_back | `spice/flash_back.spice` | 2-bit last flash |
| dac_switch | `spice/dac_switch.spice` | reference switches of one DAC capacitor pair |
| clock_gen | `spice/clock_gen.spice` | non-overlapping phases from kit standard cells, stopped by PD |
| sicapo | `spice/sicapo.spice` | top level |
| sicapo_ctrl | `rtl/sicapo_ctrl.sv` | digit alignment, correction and output register |

The benches run the logic synthesised by Yosys from the RTL: as XSPICE gates and flip-flops
in the converter and wake-up benches, and as kit standard cells at transistor level in the
power-down bench. `scripts/logic_netlist.py` writes both netlists into `build/logic`.

Every NMOS switch that passes a level near mid-supply (VCM, the summing nodes, the DAC's
zero-digit short) is a low-threshold device, because a standard device with its source
near 0.9 V barely conducts at 1.71 V and -20 C. The stage-1 summing-node switches are
60 um wide: the moving input drives 1 pF of sampling current through them, and their
resistance delays the sample. Each flash comparator's top-plate switch is a scaled copy of
them, two devices of about one finger's width in series, so that each plate samples when the
summing nodes do at every corner.

A comparator whose threshold is t samples the input on a sampling capacitor Ca a side and
holds a threshold capacitor Cb a side whose bottom plate steps by the reference difference
VR when the phase turns. The sampling plates of both sides are then shorted together, so the
comparator sees Ca (Vin - t) over the plate's total capacitance with t = 2 VR Cb / Ca. The
stage-1 flash uses Ca of 16 units of 2.6 fF, and Cb of 1, 3 and 5 units. Each latch clock
rises 0.5 ns into its stage's amplify phase, once the plates have settled.

The code is the weighted count of comparators above threshold,
128 n1 + 64 n2 + 32 n3 + 16 n4 + 8 n5 + 4 n6 + 2 n7 + n8, which equals
512 + 128 D1 + 64 D2 + … + D8 and spans exactly 0 to 1023.

## Benches

Each run takes one core. The times are wall times of the runs named above, on an 8-core
machine with every core busy, and so stand for CPU time. The whole run took 71 minutes of
wall time, 60 of them waiting on the residue runs that then timed out. With the residue
bench at about 20 minutes a corner, a whole run takes about 40 minutes, against an aim of
30. The power-down bench runs at ff_hot alone, the one corner where its row is judged.

| Bench | What runs | CPU time a corner |
|---|---|---|
| converter | whole converter, 16-sample coherent sine at 3/16 of the clock | 13 to 14 min |
| wakeup | whole converter from the power-down operating point at +0.4 V | 11 to 12 min |
| wakeup_swing | the same with an input alternating ±0.78 V from sample to sample | 12.5 to 13.5 min |
| powerdown | whole converter with the logic as kit cells, clock held high then low, ff_hot only | 9.6 min |
| residue | stage 1 loaded by stage 2, 64 levels each following its mirror, and 12 threshold probes | 20 min |
| front_loop | ota_front in its amplify network, loop probes | 4 s |
| stage_loop | ota_stage in the networks of stages 2, 3, 4 to 6 and 7 | 4 s |
| bias | bias cell start-up and VCM buffer loop | 4 s |

Noise is not simulated in any transient bench, because ngspice's devices are silent there.

Design failures met on the way are described in `doc/failures/`, and the review of the plan
with the run that covers each finding is in `doc/design_review.rst`.
