Loop bench operating point in the bias cell's zero-current state
================================================================

With the front op-amp fed from the bias cell and held at a residue of +-0.8 V, the
operating point at ss_cold failed through gmin and source stepping, and the transient that
ngspice tries last settled with the bias cell in its zero-current state, 0.03 uA instead of
14.6 uA. The same op-amp fed from an ideal current source converged at every residue, and
a .nodeset on every node of the bias cell and the op-amp did not help. The start-up of the
cell acts only in a transient, so nothing in the DC problem keeps it off that branch. The
loop benches now put 10 Gohm from the supply to the cell's NMOS diode, which moves the
bias currents by 2e-5 and removes the branch, and the post script rejects any operating
point whose bias current, output level or input difference is wrong. With the digits +-3
the operating point at ss_cold still needed source stepping and took 7 s, so the +-0.8 V
residues are read with the digits +-1.
