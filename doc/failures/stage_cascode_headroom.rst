Stage op-amp PMOS cascode squeezed at the fast, hot, low-supply corner
======================================================================

At ff devices, 85 C and 1.71 V the stage op-amp gave 55.6 dB of loop gain in the networks
of stages 2 and 3 against 58 dB. The weak LVT diode that sets the PMOS cascode gate put
0.47 V across the PMOS current sources, three times their saturation voltage, and left the
LVT cascodes 0.35 V for a saturation voltage of 0.22 V. Their intrinsic gain fell to 34,
against 75 at 1.89 V, and with it the PMOS half of the output resistance and the limit that
the input pair's Miller charge sets. The diode's overdrive grows with the bias current and
falls with the threshold, so the source voltage of the current sources spreads from 0.30 V
at ss_cold to 0.47 V at ff_hot while the output common mode stays at VCM. The diode is now
2 um wide instead of 1 um and 1.5 um long instead of 1.2 um, which leaves the current
sources 0.17 to 0.37 V and the cascodes 0.45 V at that corner. The worst loop gain over the
sign-off and crossing corners is now 58.8 dB, in stages 4 and 7 at ff_hot_low, where the
half-current current sources have the least margin. A wider diode moves headroom further to
the cascodes but costs the half-current stages more than it gains in stage 2.
