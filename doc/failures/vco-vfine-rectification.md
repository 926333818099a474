# Tuning table read before vfine settled

At band 8, code 128 (tt) the bench read 4.281 GHz in its window 3 to 6 ns after the kick, while a
200 ns run settled at 4.267 GHz. Once the tank swings, the fine varactor arrays hold a different
average channel charge than at the operating point, and they draw it from vfine. vfine jumps by
about 23 mV and drains back through the DAC's 20 kΩ output with a time constant near 45 ns.
The bench now holds vfine at the DAC's own operating-point level through 100 nH and 500 Ω, which
drains the offset within a nanosecond and leaves the DAC's output capacitor in charge of the ripple.
