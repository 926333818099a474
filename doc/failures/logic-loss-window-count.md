# A 20 MHz step was tracked without a loss of lock

In the logic bench a 20 MHz step of the oscillator, made by running the reference slow, was taken up
by the integral path in about 3.6 µs at the tracking gain without setting lock_lost. The TDC was
saturated for 4.2 windows of 128 cycles, and the test of four saturated windows in a row passed or
failed with the windows' alignment. Lock is now lost after two saturated windows in a row. Frames,
with their jumps and wraps, saturate no window, and each step of the bench's escalation is flagged
2.3 µs after it.
