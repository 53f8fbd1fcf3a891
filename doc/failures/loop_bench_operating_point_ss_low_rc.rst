Front-loop operating point at ss_low_rc
=======================================

After the stage op-amp's cascode bias diode was widened, the front-loop bench at the
ss_low_rc crossing ran past its 10-minute limit. Operating points run alone at that corner
showed the residues of +-0.8 V converging after gmin stepping, and the residue of 1 mV
failing gmin and source stepping, after which ngspice spent the rest of the time on its last
resort. Before the change the same corner converged at every residue, so the stage-2 load
moved the operating point onto a path the solver does not find. No repair is made yet, and
the case stands in the pending list.
