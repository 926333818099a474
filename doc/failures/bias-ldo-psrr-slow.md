# ldo: supply rejection below 30 dB at slow

The first regulator (1 mm pass device, 20 uA amplifier) gave 21 to 25 dB at 1 MHz at slow. With
0.14 V across it the pass device is close to triode, and its gain into the load was only 2. We
doubled the pass device to 2 mm, raised the amplifier tail to 160 uA with a 2 um pair, and added a
capacitor across the upper divider resistor, which lifts the loop gain near 1 MHz. The extra bandwidth
cost phase margin at fast, so the output capacitor now has a 118 ohm series resistor whose zero sits
near the output pole. Result: 36 dB at slow, 43 dB at tt, 47 dB at fast.
