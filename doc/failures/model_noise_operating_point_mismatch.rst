Stage-1 noise operating point under mismatch
============================================

The first mismatch run of the model bench at tt ran out of its 10 minutes in the stage-1
noise deck of sample 1. Gmin and source stepping both failed there, and ngspice fell back to
a transient operating point, which had not ended when the run was stopped. The deck held
stage 1's CMFB node through 1e15 H, a hard hold at DC, and sample 2 and the run without
mismatch converged by gmin stepping. With the CMFB node held through 1 Gohm, as the
front-loop bench holds stage 2's, the operating point converges by gmin stepping at tt and
ff_hot and by source stepping at ss_cold, without mismatch and in both samples, and the
output noise moves by less than 1% at tt and ff_hot and by 2.4% at ss_cold.
