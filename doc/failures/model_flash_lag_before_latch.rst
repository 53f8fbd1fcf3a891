Flash sampling lag read before the latch
========================================

The model bench first read each flash comparator's plates 50 ps before its latch clock
rose, so that no decision had kicked them, and calibrated them on the trip-point probes.
At tt the six sampling lags came out between 65 and 280 ps, rising from the lowest
threshold to the highest, where the sampling bench finds the comparators within 15 ps of
the MDAC. At that moment the plates are still moving by tens of mV after the plate short
and the threshold step, and a ramp sample starts that transient from a different point
than a still level does, because the bottom plates follow the input until PH1 falls. The
plates are now read at the end of the amplify phase, as the sampling bench reads them, and
calibrated at two levels at which every comparator decides as it does on the ramps. The
lags then lie within 13 ps of each other at every corner.
