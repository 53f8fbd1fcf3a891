* phases as the clock generator makes them at 10 MHz: each early phase opens 1 ns before its
* phase, the phases do not overlap, and each latch clock rises 0.5 ns into its phase
* Sample n is taken as PH1E falls at (n + 1) x period. The operating point is taken with
* both phases high and the latch clocks low, which closes every switch and leaves no node
* to hold charge alone, and phase 2 opens 1 ns later. The op-amps' CMFB capacitors and the
* bias cell then start from their settled levels, and the converter needs no wake-up.
VPH1E ph1e_source 0 pulse({vddd} 0 99.9n 200p 200p 50.7n {period})
VPH1 ph1_source 0 pulse({vddd} 0 100.9n 200p 200p 49.7n {period})
VPH1B ph1b_source 0 pulse(0 {vddd} 100.9n 200p 200p 49.7n {period})
VPH2 ph2_source ph2_start pulse(0 {vddd} 101.8n 200p 200p 48n {period})
VPH2I ph2_start 0 pwl(0 {vddd} 1n {vddd} 1.2n 0)
VPH2B ph2b_source ph2b_start pulse({vddd} 0 101.8n 200p 200p 48n {period})
VPH2BI ph2b_start 0 pwl(0 {-vddd} 1n {-vddd} 1.2n 0)
VPH2E ph2e_source ph2e_start pulse(0 {vddd} 101.8n 200p 200p 47n {period})
VPH2EI ph2e_start 0 pwl(0 {vddd} 1n {vddd} 1.2n 0)
VLAT1 lat1_source 0 pulse(0 {vddd} 151.3n 200p 200p 48.8n {period})
VLAT2 lat2_source 0 pulse(0 {vddd} 102.3n 200p 200p 46.9n {period})
RPH1E ph1e_source ph1e 50
RPH1 ph1_source ph1 50
RPH1B ph1b_source ph1b 50
RPH2 ph2_source ph2 50
RPH2B ph2b_source ph2b 50
RPH2E ph2e_source ph2e 50
RLAT1 lat1_source lat1 50
RLAT2 lat2_source lat2 50
VPD pd_source 0 0
RPD pd_source pd 50
