# Band steps not binary

With the bank capacitors drawn at exactly 1, 2, 4 and 8 units, the tt sweep gave band steps from
22.5 MHz up to 37.1 MHz at the 7 to 8 transition, above the 35 MHz limit. Every switch node carries
one 40 kΩ bias resistor whose parasitic does not scale with the bit, and it takes a larger share of
the LSB's off-state capacitance, so bits 1 to 3 came out 6 %, 9 % and 11 % heavier than binary.
We trimmed their capacitors (7.98, 15.5 and 30.53 µm instead of 8.4, 16.8 and 33.6 µm) from a
small-signal fit of each branch. The steps now rise smoothly from 22.6 to 29.3 MHz at tt.
