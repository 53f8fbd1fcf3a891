Residue read after stage 2's kick
=================================

The first run of the MDAC mismatch bench gave a gain error of +0.27% at tt with no
mismatch, far above the 0.01% that the loop gain leaves. The residue was flat at 0.399966 V
for the last 9 ns of the amplify phase and was read at the 50% crossing of PH2E. By then
the top-plate switch of stage 2 has opened and kicked the stage-1 outputs, and with the
simulator's 0.5 ns points around that edge the interpolation took in 1.1 mV of the kick,
in proportion to the residue. Stage 2 holds the residue from the moment its top-plate
switch opens, so the bench now reads it 1 ns before the crossing, which gives -0.008%.
