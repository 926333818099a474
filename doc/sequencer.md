# Sequencer, band search, calibration and lock detection

These parts of the logic are not built yet. In the loop runs today their results are presets. This page
holds the rules they must keep, which came out of the review of the plan (cases C1 to C4 in
`doc/design_review.rst`).

## Cold start

The sequencer enables the bias, then the regulator, then the oscillator and divider with the pumps off, vp
held at V_cm, DAC code 128 and the modulator at an integer word. It then runs the band search, closes the
loop at f0, calibrates K_fine and the proportional gain, and waits for lock.

## Band search

The search aims at the frame's centre, f0 + 57.5 MHz, not at f0. A 64-cycle count resolves
29 × 150 MHz / 64 = 68 MHz, so a reading can land a band or more off. After the last binary decision we
count for 256 cycles and move the band by the whole remaining error, which may be more than one
neighbour, then count again before the loop closes. The logic bench sweeps f0 and the count's start
phase, because a wrong choice shows only for some phases.

## K_fine calibration

Each calibration step preloads the accumulator with the code that the nominal K_fine gives for the new
word, so that the loop only corrects the residue. Without the preload the integral path slews
K_I × 150 MHz, 6 to 9 MHz/µs, and the 115 MHz step takes 13 to 19 µs each way. The raised K_I stays on
until the TDC leaves saturation. The cold-start budget is redone with one band retry included.

## Lock detection

Each bit moves the accumulator by ±K_I, so over 128 cycles its net move is an even multiple of K_I, and a
fixed 50 kHz threshold would demand exactly 64 ones. The detector compares the mean of the accumulator
over successive windows instead, with the commanded ramp removed. Its threshold comes from the spread of
those means in locked runs of the model.

## Frame writes

A write to the frame registers takes effect at the next frame start and clears the code store. Where the
store is empty at a frame start, the accumulator is preloaded with a code interpolated for the new f0
from the two settled points of the K_fine calibration, and the ramp starts only after lock there. A new
f0 inside the same band would otherwise jump by up to 105 MHz with only the 5 MHz feed-forward.
