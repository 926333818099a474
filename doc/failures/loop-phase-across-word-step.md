# Phase error ramped before a word step

The first settling run showed the corrected PFD phase error climbing by 1.4 ns over the 180 cycles before
the 5 MHz step, then flat. The modulator's quantization phase had been removed with the new word for the
whole run, which adds (N1 - N0) oscillator periods, 7.7 ps, every cycle before the step. The logic wrapper
now reports when the modulator's own copy of the word changes, and the measurement takes the division in
force for each divider period (`settled_phase_counts` with a division per period).
