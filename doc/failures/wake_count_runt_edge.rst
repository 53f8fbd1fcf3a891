Wake-up count and the runt clock edge
=====================================

The first wake-up count let DV rise on the 17th rising edge after PD release, two periods
after the latest wake-up of the transistor benches. The logic's clock is CLK gated by PD, so
a release while CLK is high gives it a short first edge, which the reset synchroniser
counts. DV then rose one period early, with one period of margin left. The count now takes
18 edges, so that two periods of margin remain at any release phase.
