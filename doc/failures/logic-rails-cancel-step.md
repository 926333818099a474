# DAC steps at the rails with cancelling in manual mode

Once manual mode cancelled the quantization from its first cycle, the logic bench's
`accumulator_rails` case failed at both rails with DAC steps of 7 codes against its bound of 4. The
bound had allowed 3 codes for the second-order requantizer and 1 for the cancelling. The cancelling
subtracts the modulator's quantization phase times about 3.5 codes a period (the reset KFINE), and the
phase can move by up to 2 periods from one cycle to the next, so the bound is now 10 codes. A wrap
would still step by about 255.
