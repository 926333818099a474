# Loop: the 100 ns mean wandered in lock

The first settling run's 100 ns mean frequency wandered 600 kHz peak over its last 1 us, well past the
100 kHz that the relock rule waits for. Three things added up. The last 1 us of a 2.4 us run began
0.2 us after the 5 MHz jump, so most of the 600 kHz was the relock transient; carried on to 3.4 us, the
run read 280 kHz peak over its last 1 us. Of that, the integral path carried 373 kHz peak, although the
DAC codes alone accounted for 121 kHz: bursts of requantizer codes changed the ladder's load on vrefdac,
whose regulator was no faster than its 37 pF bypass, and each burst dipped vrefdac by 4 mV for 200 ns.
Adding 20 pF at the DAC changed the dip by a fifth, and a ladder of four times the impedance barely
changed it. The bleeder on vrefdac took the integral path's share down to 25 kHz peak.

What remained was the modulator's quantization through the proportional path, 189 kHz peak and 84 kHz
rms at tt. The integral path now subtracts the modulator's known quantization phase before the
requantizer (`jc_mash11`, `jc_intfilt`, enabled by `jc_logic` at lock). In the behavioural loop that
takes the wander from 164 to 56 kHz peak. In the settling runs it gives 148 kHz peak at tt, 65 at
slow and 106 at fast, so tt and fast are still over the 80 kHz limit. A tt run with the ladder fed
from an ideal source reads 130 kHz peak, so vrefdac no longer sets it. The proportional path carries
88 kHz rms on transistors against 55 in the behavioural loop: the pump and PFD fold the modulator's
quantization into the band, and that part has no known phase to cancel. This is not fixed yet.

In the model the wander and the relock rows then came down with two further changes: a second-order
requantizer, which removes the slow tone of a code idling near an integer
(`logic-requantizer-idle-tone.md`), and a ripple capacitor of 2.65 pF in place of 1 pF, which moves the
ripple pole from 24 to 10.6 MHz and filters the modulator's quantization on vprop. The model bench
reads 45, 27 and 57 kHz at tt, slow and fast, against 74, 175 and 107 kHz without them, with the peaking
at 1.29, 1.66 and 1.12 dB. The figures of each change are in `doc/attempts.md`.
