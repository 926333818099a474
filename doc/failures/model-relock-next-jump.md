# Relock judged the next jump's lead as a miss

The relock figure is the time after a jump from which the 100 ns mean stays within 100 kHz, judged
up to the next segment boundary, the first divider period with the new word. The next jump's code
step reaches the DAC five cycles ahead of that period, so the oscillator already moves 30 to 50 ns
before the boundary. The last 100 ns means of each segment read up to 160 kHz off, and every
segment seemed never to settle.

Each segment is now judged up to eight reference cycles before the next boundary, and the chirp
error's 1 us windows end there too.
