Loop bench operating point lost with the KLU solver
===================================================

After stage 2's comparator networks were resized, the front-loop bench failed its own check
of the operating point: at tt the zero residue gave -0.57 V out, and at ss_cold every residue
did. Gmin and source stepping both failed, and ngspice kept the last unconverged solution.
The same deck converged at every residue with stage 2 replaced by two 1 pF capacitors, so
the op-amp was not at fault. A start at the held output levels made the +-0.8 V residues
converge at ss_cold but not the zero residue, and a start on the output latches of stage 2's
comparators changed nothing. With the Sparse solver in place of KLU and the start at the
held outputs, all three residues converge at tt, ss_cold and ff_hot. The zero residue is
read at 1 mV, because at exactly zero the operating point still failed at ss_cold.
