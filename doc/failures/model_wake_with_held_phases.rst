Model bench wake-up with the phases held
========================================

The first model runs released PD at 20 ns and held the phases still, in phase 1 with the
latch clocks low, for 0.6 us, so that the bias cell would start in few time steps. At
ss_cold PRE was still high at 0.85 us, so the first samples were amplified with the CMFB
presets closed, and the first ramp gave a stage-1 residue of -0.52 V and an MDAC sampling
lag of 3.2 ns. With 1 us held, VCM overshot to 1.24 V as PRE opened, and the stage-1 output
common mode was still at 1.17 V when the clock started, because no refresh had run. The bench
now starts at an operating point with both phases high and the latch clocks low, which
closes every signal switch, so that no summing node or CMFB capacitor holds charge alone,
and the bias cell starts on its running branch. Phase 2 opens 1 ns later. At ss_cold the
stage-1 output common mode then starts 0.1 V low and settles over about 1 us. Against a run
with eight warm-up samples in place of two, the stage-cell gains moved by up to 0.05% and
the offsets by up to 0.17 mV at the residue, and the stage-1 figures by less.
