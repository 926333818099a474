# f0 = 4.28 GHz was refused

The model's cold start at 4.28 GHz ran at 4.20 GHz instead. It writes the word nearest 4.28 GHz,
1869961 (28.5333 rounded), and the register accepted words only up to 1869960, which is 4.28 GHz
rounded down. The write was refused with STATUS.error and the old f0 kept. The upper limit is now the
nearest word, 1869961, so both ends of the range are the words nearest 4.20 and 4.28 GHz.
