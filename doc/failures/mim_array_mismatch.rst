Mismatch of the comparators' capacitor arrays
=============================================

The 1 um MIM arrays of the flash and stage-cell comparators were written with m= alone. The
kit draws a MIM capacitor's mismatch from its own area, given as W x L x mult, so each array
took a single draw at the sigma of one 1 um unit, 0.41%, in place of 0.10% for 16 units, and
every sample overstated the threshold error of the 16-unit plates four times. Each array now
passes mult with m.
