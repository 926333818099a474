# Requantizer: a code idling near an integer made a slow tone

The first requantizer in `jc_intfilt` was first order: the DAC took the integer part of the code plus
the last residue, and the residue kept the fraction. With the loop settled at a code a little above an
integer, it sent one code higher every 1/fraction cycles and the same code in between. At fraction 0.02
this is a pulse every 50 cycles, a tone at 3 MHz that the DAC filter and the 100 ns window both pass.
The behavioural loop read 92 kHz peak with the code frozen at x.020 against 13 kHz at x.537.

The requantizer is now second order with error feedback, so its error is shaped by (1 − z⁻¹)². Its
codes spread over four values around the code and move every cycle, and the slow tone is gone. In
`jc_intfilt_tb` the filtered 100 ns mean of a frozen code strays at most 0.009 LSB, against 0.038 LSB
at fraction 0.02 and 0.057 LSB one unit from an integer before. The model's lock_wander row fell from
109, 83 and 124 kHz to 103, 70 and 129 kHz at tt, slow and fast with this change alone, so the tone was
not the main part of the wander there. Most of the rest went with the larger ripple capacitor in
`prop_rc` (`doc/loop_dynamics.md`).
