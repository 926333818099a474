# Ramp windows judged against the average slope

On the fitted tt parameters the logic bench's ramp case at 4.24 GHz found two ramps on which the lock
detector reported lock only from 18.7 us. The detector took the commanded ramp, KFINE's average
slope over 115 MHz, off each window's move. The fitted fine curve is S-shaped, and near the bottom
of the frame its slope is about 20 % below the average, so the code ramps 0.05 LSB a window faster
than commanded, above the 50 kHz threshold of 0.026 LSB. A ramp window is now judged against the
move of the window before, and against the commanded ramp only when that move was more than half the
ramp away from it (the first window, or after a jump). The detector reports lock from 6.8 us into
every ramp.
