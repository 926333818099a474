# DAC major carry under quantization cancelling

The in-lock wander on transistors comes from the R-2R ladder's static step at code 128, which the
cancelling's code activity turns into wander (last section). The switching glitch at the carry was
suspected first, and the sections before the last record that reading and the leg tried against it.

On the fast settling run with the transistor core, the in-lock wander was 358 kHz with quantization
cancelling and 72 kHz without it. The model gives 26 kHz and 24 kHz on the same presets. Most of the
difference is vfine itself. The measured vfine, less the ladder's static levels passed through the DAC's
two poles, moves by 325 kHz peak in 100 ns means with cancelling and by 46 kHz without.

Cancelling moves the code by about 3 codes a cycle. The code sits near 130, so about 7 % of the cycles
land on 127 and the code crosses the major carry. Each crossing removes about 3.8 pV s from vfine,
which is 0.15 LSB for one cycle. An ideal vrefdac gives nearly the same result, so the loss comes from
the ladder's switching and not from vrefdac loading. Repeating the pattern 127, 131, 133 instead of 128, 130, 133
gives the same mean code but 0.51 mV less vfine, while the static steps account for only 0.13 mV of it.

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
corner by about the same amount and cannot null all three.

A single predriver on vrefdac does not solve it either. Its PMOS ratio can null one corner, but its
NMOS gate still swings to vdd while its PMOS works from vrefdac, so the two halves drift apart with
the corner. At a 4.1 um PMOS the glitch was -0.01 mV at tt, +0.58 mV at slow and -0.55 mV at fast.

## A predriver for each switch half

A leg was tried in which each switch half has its own inverting predriver. The NMOS half is driven
from vdd as before, and the PMOS half from vrefdac, so each gate swings between ground and the supply of its own source. The
rise and fall of a leg then scale alike with the corner, and the small skew left was trimmed with the
NMOS of the PMOS predriver (1.3 um, against a 3 um PMOS). The gate levels of the switch are those of
the old leg, so the static levels did not move by more than 1 uV and the DNL at code 128 stays
+0.03, -0.10 and +0.09 LSB at tt, slow and fast against the LSB of codes 120 to 136 (4.00, 3.88
and 3.87 mV).

The figures below are schematic runs of the same pattern bench.

| leg | tt (mV) | slow (mV) | fast (mV) |
|---|---|---|---|
| old leg, ideal vrefdac | -0.04 | -0.02 | +0.36 |
| split predrivers, ideal vrefdac | -0.05 | +0.03 | +0.01 |
| old leg, vref cell | -0.05 | -0.02 | +0.35 |
| split predrivers, vref cell | -0.02 | +0.08 | +0.03 |

The last two rows feed vrefdac from the project's vref cell, biased by bias_bm, instead of an ideal
source, and use that run's own static levels. The PMOS predriver takes the gate charge of the PMOS
half from vrefdac, so the patterns that cross code 128 pull vrefdac lower than their static codes
do. That adds about +0.03, +0.05 and +0.02 mV to the glitch at tt, slow and fast.

In the fast settling run with cancelling on (schematic transistor core, no step), the in-lock wander over
0.4 to 1.4 us fell only from 360 to 307 kHz peak and from 137 to 119 kHz rms in 100 ns means. The
run without cancelling gives 66 and 34 kHz. The glitch at the major carry is therefore not the main
source of that wander, so the leg as drawn was kept.

## The static step at the major carry

The remaining source is the ladder's static step at code 128. The rungs carry 0.35 um of extra length
(about 90 ohm) for half a switch's on-resistance, which holds the ladder binary at tt only. At fast
the switches are stronger and the DNL at 128 reads +0.10 LSB, at slow they are weaker and it reads
-0.11 LSB (static runs of every code, full-scale LSB). The cancelling dithers the code by about three
codes a cycle around its lock point, and the loop bench locks at the code nearest 128, so the share
of cycles above the carry varies from window to window and the step of 0.4 mV comes out as wander.

Two settling runs with the rungs trimmed for that corner alone show it (schematic transistor core,
cancelling on, no step, 100 ns means over 0.4 to 1.4 us):

| corner | DNL at 128 | rungs | peak / rms |
|---|---|---|---|
| slow, old leg | -0.108 LSB | 38.95 um | 142 / 65 kHz |
| slow, old leg | about 0 | last rung 39.02 um | 70 / 40 kHz |
| fast, split predrivers | +0.099 LSB | 38.95 um | 307 / 119 kHz |
| fast, split predrivers | -0.001 LSB | 38.903 um | 56 / 20 kHz |

Holding `lock_wander` at 80 kHz needs the DNL at 128 within about 0.02 LSB at fast and 0.035 LSB at
slow, at every corner with one ladder. Wider switches lower the on-resistance against the 20 kOhm
legs: three times the width gives +0.031, +0.009 and -0.039 LSB at fast, tt and slow, still short, and
triples the gate charge that the PMOS predriver takes from vrefdac. Not fixed yet. A ladder whose
binary weights do not rest on the switches' on-resistance, such as segmented upper bits with a
smaller share of the switch in each weight, is the next step.

## Fix

No single ladder holds the step within 0.02 LSB at every corner, and the `dac` bench's ten mismatch
samples at tt spread it by 0.17 LSB rms on their own. The cancelling therefore left the integral path.
A charge DAC on vp, `cp_cancel`, now takes the modulator's known charge off the proportional node
(`doc/loop_dynamics.md`), and the integral DAC only follows the TDC and the requantizer, about ±1.5
codes in lock. The model carries the ladder's 256 static levels, so a lock point on a carry shows
there too.
