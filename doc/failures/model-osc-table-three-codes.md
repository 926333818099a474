# Oscillator table of three codes missed the S-shaped curve

The model bench first measured every band at codes 16, 128 and 239, and the model drew a monotone
cubic through them. The fine curve is S-shaped: at tt in band 8 it rises 21 MHz from code 16 to 72,
87 MHz to 128, 105 MHz to 184 and 51 MHz to 239. Through three points the model's curve was far too
flat in the middle, so the loop locked near codes 65 to 81 with a calibrated K_fine of 1.1 to
1.2 MHz/LSB, where the transistors give about 1.9 MHz/LSB. The chirp error read 23 kHz rms in the
model, and each code step of the integral path was 40 % too small.

The bench now runs codes 16, 72, 128, 184 and 239 in the bands that the loop can lock in, those whose
code 128 lies between 4.21 and 4.39 GHz (seven bands at tt), and code 128 alone in the others, which
only the band search reads. The others take the nearest full band's offsets from code 128, scaled by
the cube of the frequency ratio. The oscillator runs cost less than before (139 against 156 CPU s
at tt), and the calibrated K_fine is now 1.87 to 1.95 MHz/LSB with the chirp error at 5.7 kHz rms.
