# CML latch with a mirrored tail had no headroom at 1.0 V

The first latches put the clock pair on a mirrored tail under the data and hold pairs. With the
kit's low-voltage NMOS near 0.5 V threshold and the body at vss, three devices under a 1.0 V
load left the tail in triode: each latch drew 0.29 mA instead of 0.4 mA, swung only 50 to
100 mV and did not regenerate at any corner.

The clock pair is now the tail. Its gates are AC-coupled from the tank and biased at the voltage
of the diode that takes `ib`, so the current at the clock's crossing is still mirrored (4:1).
The current follows the clock's shape, so the latch levels move with the tank's amplitude,
but the differential swing stays near 0.7 V at every corner.
