# DAC major-carry glitch with quantization cancelling

On the fast settling run with the transistor core, the in-lock wander was 358 kHz with quantization
cancelling and 72 kHz without it. The model gives 26 kHz and 24 kHz on the same presets. Most of the
difference is vfine itself. The measured vfine, less the ladder's static levels passed through the DAC's
two poles, moves by 325 kHz peak in 100 ns means with cancelling and by 46 kHz without.

Cancelling moves the code by about 3 codes a cycle. The code sits near 130, so about 7 % of the cycles
land on 127 and the code crosses the major carry. Each crossing removes about 3.8 pV s from vfine,
which is 0.15 LSB for one cycle. An ideal vrefdac gives nearly the same result, so the loss comes from
the ladder's switching and not from vrefdac loading. Repeating the pattern 127, 131, 133 instead of 128, 130, 133
gives the same mean code but 0.51 mV less vfine, while the static steps account for only 0.13 mV of it.

Fix proposed, not yet applied: match the legs' turn-on and turn-off times so that crossing the major
carry no longer dips vfine, and add the glitch to the model's DAC so that the model sees it.

## Cause of the corner spread

The glitch is the difference of the two pattern results less the difference of their static levels.
It was measured with the ladder fed from an ideal source at each corner's vrefdac (1.022 V at tt,
0.999 V at slow, 0.986 V at fast) and the codes fed through 1 kOhm with 50 ps edges at 150 MHz.

| leg | tt (mV) | slow (mV) | fast (mV) |
|---|---|---|---|
| as drawn (predriver 1u/2u on vdd) | -0.04 | -0.02 | +0.36 |
| predriver 4u/8u on vdd | -0.02 | -0.14 | +0.24 |
| predriver 2u/1u on vdd | | | -2.74 |
| predriver 1u/2u on vrefdac, NMOS switch 5u | -2.51 | -2.60 | -2.54 |

The switch's trip point follows vrefdac, while its gate swings to vdd, so the falling gate edge
spends longer above the trip point than the rising edge spends below it. The lag grows with vdd less
vrefdac, which is 0.27 V at fast and 0.14 V at slow. That is why sizing the predriver on vdd moves every
corner by about the same amount and cannot null all three. With the predriver fed from vrefdac the
spread between corners falls to 0.09 mV, and what is left is a fixed skew. It can be trimmed with the
predriver's PMOS to NMOS ratio.

Fix not yet applied. The predriver must still be trimmed. The loop run must also show that the gate
charge drawn from vrefdac (about 40 fC a leg turning off) does not bring back a carry-dependent dip on
the reference.
