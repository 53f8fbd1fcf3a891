Stage loop bench with the reference off at ss_hot
=================================================

At ss devices, 85 C and 1.71 V the stage loop bench gave no phase margin, because no loop
crossed 0 dB. The operating point had settled with the bias cell in its zero-current state
and every stage op-amp at a few pA. The 10 Gohm start path to the reference's NMOS diode
gave only 0.1 nA, which at that corner left the cascode bias near the supply and the
reference's cascodes off. The bias bench's own start-up transient at the same corner
reached 9.6 uA, so the circuit was sound and the operating point was at fault. The bench
now guides the operating point with a .nodeset on the reference's nodes, as the bias bench
does, and stops without figures when a stage op-amp takes less than 1 uA.
