Stage op-amp gain limited by the input pair's Miller charge
===========================================================

Fed from the bias cell, the stage op-amp gave 57.4 dB of loop gain at ff_hot in the
networks of stages 4 and 7 against the 58 dB that stage 2 needs. Longer CMFB sinks raised
the op-amp's own gain to 75.7 dB but the loop gain only to 58.0 dB, because the feedback
factor at DC was 0.13 where the capacitors give 0.26. At DC the output node carries no
capacitive load, so the folding node moves with the input by about 50 times, and the 6 fF
gate-drain overlap of the 24 um input device loaded the summing node with 330 fF. In that
limit the loop gain tends to Cf/Cgd times the intrinsic gain of the PMOS cascode, whatever
the current sources do. A longer cascode would raise that gain but put its gate
capacitance on the folding node and cost 15 deg of phase margin. The input pair is now 12
um wide, which halves the overlap, and the CMFB sinks are 2 um long, which raises the NMOS
half of the output resistance. The worst case is now 60.2 dB at ff_hot with at least 62
deg of phase margin.
