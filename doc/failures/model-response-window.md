# Modulation response read noise at the loop's corner

The bandwidth sweep correlates the output phase with a 20 ps sinusoidal reference delay over at
least 3 us a tone. In the calibrated loop, with the quantization cancelling on, the in-lock wander
leaves a few picoseconds of phase that a 3 us window does not average out. At tt and 4.20 GHz the
gain read −5.6 dB at 1.3 MHz and +1.1 dB at 1.6 MHz. Every tone is now measured over at least 12 us, and the
response falls smoothly through −3 dB (−1.7 dB at 1.3 MHz, −3.4 dB at 1.6 MHz).
