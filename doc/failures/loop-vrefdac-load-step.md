# Feed-forward step lost in the DAC reference at slow

In the slow settling run the jump's feed-forward moved the DAC pins from 128 to 131 at once, but
vfine rose only 3.5 mV, fell back to its old level 90 ns later and needed another 150 ns to arrive.
The boosted integral path took the whole step meanwhile and overshot to +9 MHz. The logic replay
matched the pins in every cycle, so the codes were right and the analog side lost the step.

The ladder draws about 13 µA more from vrefdac for each code near mid-scale. Faster than its
amplifier the vrefdac regulator's PMOS pass acts as a diode, and at 0.15 mA its 1/g_m was near
660 Ω at slow. A DAC and reference alone, stepped from code 128 to 131, showed vrefdac 32 mV low
for 200 ns (27 mV at tt, where it recovers sooner). That is 16 mV on vfine against the step's own
11 mV.

A 2.5 kΩ bleeder on vrefdac now keeps the pass at 0.55 mA, and the pass is four times wider to keep
its headroom at slow. The same step moves vrefdac 6 mV at slow, vfine reaches 8 of its 11 mV within
60 ns, and the bias bench's vrefdac level, noise and start-up are unchanged within 2 %. It costs
0.4 mA from the 1.2 V supply.
