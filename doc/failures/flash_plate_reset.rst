Flash top plates not reset at ss_cold
=====================================

The converter missed its code error at ss_cold, and the residue bench showed the stage-1 flash
choosing -2 in place of -3 at -0.79 V right after +0.79 V. Each comparator's top plates were
reset to VCM by one 0.42 um low-threshold device. A full-scale step kicks a plate about 0.6 V
above VCM at the start of the sampling phase, which leaves that device with its source at VCM
and 0.8 V of gate drive, barely above its threshold at 1.71 V and -20 C. The plate discharged
at about 0.5 uA and still held 0.15 to 0.2 V when a 45 ns phase ended, so the flash remembered
the previous sample by about 0.27 V at its input. The plates bench, with the input alternating
between +0.8 V and -0.8 V at 45% and 55% duty, showed 100 to 230 mV left on the plates at the
end of the phase. Each reset switch is now two low-threshold devices of 5.5 to 6.1 um in
series, sized for the sampling instant, and the stage cells' and last flash's plates take 1.5
um devices.
