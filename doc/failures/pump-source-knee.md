# Systematic up/down mismatch from the current-source knee

The first sizing left the PMOS sources at 0.13 V drain-source voltage, inside the knee of their output
curve. A few millivolts of difference between the diode branch and the output branch, set by the
cascodes' drain-induced threshold shift, then gave 3 % mismatch in the proportional pump and 5 % in
the TDC pump. The TDC pump also mixed 2 um and 4 um cascode fingers. We lowered `vcp` so the sources see
about 0.23 V, lengthened every cascode to 0.5 um and made finger widths equal within each mirror.
Mismatch at 0.6 V is now -0.7 % (proportional) and -0.6 % (TDC) at tt.
