# K_fine steps wound the code up after a correct preload

On the parameters fitted to the schematic, the return step of the K_fine calibration took over 400
cycles although its preload, the settled code of the close, was within 1 LSB. The DAC filter fitted
to the schematic has poles near 3 and 10 MHz, twice as slow as the typed ones, so the oscillator
followed the code step about 10 cycles late while the word reached the divider after 7. Over a
115 MHz step that left the phase up to 1 ns off, and the TDC sat on its rail for 50 to 100 cycles.
The integral path ran at four times its gain, doubled once more after 16 equal bits, and moved the
code 4 to 11 LSB past its target before the TDC reversed. The doubled gain had been meant for a
preload miss and was spent on the phase.

Each step now freezes the integral path with the preload, sends the word two cycles later and holds
the freeze for 48 cycles, so the proportional path takes up the phase first. The extra doubling
waits for 48 equal bits, which only a miss of more than a few MHz gives. A word delay of five cycles
suited the fitted filter better but raised KFINE on the logic bench's typed parameters, whose filter
is twice as fast, from about 470 to about 760 cycles.
