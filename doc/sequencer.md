# Sequencer, band search, calibration and frames

The logic top `jc_logic` starts the synthesizer from a single register write. With CTRL.enable set,
`jc_seq` turns on the bias, then the regulator, then the oscillator and divider with the pumps off, vp
held at V_cm, DAC code 128 and the modulator at an integer word. It finds the band by counting
clk_div, closes the loop at f0, calibrates K_fine and the pump current, sets the integral gain and
waits for lock. Once locked, `jc_chirp` runs frames when CTRL.chirp is set. The register map and the
state codes are in `registers.md`.

## Clocks

clk_ref (150 MHz) clocks the registers, the sequencer, the frame generator, the integral path and
the lock detector. clk_div is asynchronous to it and runs up to 182 MHz; the modulator and the
counter's Gray stage are the only logic on it. The word and the integer-mode bit cross together
through the toggle handshake of `jc_wordsync`, so the modulator never sees one without the other,
and the frequency count crosses as Gray code through two flops. The reset is asserted
asynchronously and released by two flops in each domain. The band search runs with the integer bit
set, which clears the modulator's accumulators, so the divider divides by the whole part of the
word only.

## Band search

The search aims at the frame's centre, f0 + 57.5 MHz, with the DAC at code 128. The modulator
divides by the whole part of the centre's word, N = 28 for every legal f0. A count C of clk_div edges
over W clk_ref cycles gives the oscillator frequency in word LSB (150 MHz / 2^16) as

    F = C · N · 2^16 / W

so the error against the centre word is a multiply and a shift. One count is N · 150 MHz / W, that is
65.6 MHz at W = 64, 32.8 MHz at 128 and 16.4 MHz at 256 for N = 28. The counter is 10 bits wide:
the largest count is 256 · 182 / 150 = 311, and for the range the search must handle (division 28
or 29 of 4.0 to 4.7 GHz, clk_div 138 to 168 MHz) a 64-cycle window holds 58 to 72 edges. The count
has an error of at most one edge whatever the phase, because both ends of the window pass the same
synchroniser.

Bits 3 to 0 of the band are decided in turn, with windows of 64, 64, 128 and 256 cycles. For bits 3
to 1 a trial bit is kept when the count reads below the centre. Bit 0 is cleared only when the band
below is nearer, that is when the 256-cycle count reads more than half a nominal band step (STEP,
25 MHz) above the centre; the error is then corrected by one nominal step. The search ends when the
remaining error is within one nominal step. A 256-cycle count resolves 16 MHz, so moving for a
smaller error would only chase the count's own error. A larger error moves the band by the whole
error in nominal steps, which may be several bands, and a 256-cycle recount follows; at most two
recounts are made. Each band change waits 2 cycles before the count starts. The frame's centre
therefore lands within a band step and one count (41 MHz) of code 128, and over the logic bench's
sweep of f0 and of the count's phase on the fitted tt oscillator it landed within 21.6 MHz.

The waits of BIAS, REG and VCO match the start-up times of the tt parameters with little to spare.
When the oscillator starts late, the first 64-cycle window holds fewer edges than any band gives
(below 48), and the count is taken again, up to seven times, before bit 3 is decided. Deciding on
such a count would keep bit 3 and send the search to the upper bands, which costs a recount. In the
logic bench a regulator 0.3 µs and an oscillator 0.2 µs late cost one window (69 cycles), and the
start locks in 15.8 µs.

For example at f0 = 4.20 GHz on the typed tt oscillator of `tests/cases/model_params_tt.txt`
(band B at code 128 is 4.084 GHz + B · 27 MHz) the centre is 4.2575 GHz. Band 8 reads 65 edges, +8 MHz; band 4 reads 64,
−57 MHz; band 6 reads 129 in 128 cycles, −25 MHz; and band 7 reads 260 in 256 cycles, +8 MHz. The
search ends at band 7, where the frame needs codes 76 to 158.

## Closing and calibration

The loop closes at f0 with the code preloaded from the last count: 128 less the distance from the
frequency at code 128 to f0, at the nominal K_fine (KNOM). The integral gain is raised four times
while the TDC has not yet run 32 cycles without a run of 16 equal bits.

The pumps start at an arbitrary phase of the divider, so the proportional path first runs into its
rail and the TDC integrator sits on its own rail for 0.3 to 0.5 µs. Any gain beyond the fourfold
boost winds the integral path up during that time, and in the model the loop then hunted by ±6 MHz
until the acquisition timed out (`doc/failures/logic-close-hunting.md`).

K_fine comes from two settled codes. The word steps to f0 + 115 MHz with the code preloaded by the
nominal difference (KNOM), the loop acquires, and the code is read as the mean of a 64-cycle window
once two windows agree within 200 kHz. The word then returns to f0, with the code preloaded from the
close, and is read the same way. KFINE is the difference of the two readings. The step back and its
windows already use the difference just measured, for the gain and the threshold. With the nominal
gain, the code crawled by 0.3 LSB a window near the lower knee of the curve and never met the
threshold (K_fine 1.0 MHz/LSB at 4.28 GHz in the logic bench). Both must lie in codes
16 to 239, or the frame does not fit the band. Each step is preloaded so that the loop only corrects
the residue (rule C3 below).

Each step freezes the integral path when the code is preloaded, sends the word two cycles later and
holds the freeze for 48 cycles after that. The DAC filter fitted to the schematic has poles near 3
and 10 MHz, so the oscillator follows a code step about 10 cycles late, while the word reaches the
divider about 7 cycles after it is sent. Across 115 MHz the difference leaves the phase up to 1 ns
off, and the TDC sits on its rail until the proportional path has taken it up. With the integral
path running at the raised gain during that time, the code ran 6 to 10 LSB past a correct preload
and took over 400 cycles to return (`doc/failures/logic-kfine-step-windup.md`). The step back to f0
holds the freeze longer, in steps of 16 cycles up to 112 more, until the TDC has been off its rail
for 16 cycles. Its preload is a settled code, so the proportional path alone brings the phase back.
Released on the rail, the boosted gain had wound the code 5 LSB away and back over 1.5 µs. After
the hold the gain stays raised through acquisition and settling. When the TDC then runs 48 equal bits, which
only a preload miss of more than a few MHz causes, the gain is doubled once more for that first run.
The TDC integrator leaves its rail about 48 cycles after the frequency has crossed, and the slew runs
on meanwhile, so a run that has moved the code by more than twice that much ends with a step back
by 48 cycles of slew (10.5 LSB at m = 7, g = 2). After a short run the step back would exceed the
miss, and none is made.

The pump trim holds the integral path frozen at the settled f0 code and offsets the word by +874
and then −874 LSB (±2.0 MHz). The proportional path alone then holds each offset as a static phase,
so the TDC's ones over 128 cycles at each offset differ by an amount inversely proportional to
K_prop·R_p·I_cp. A word offset moves the target by exactly 2 MHz wherever the code sits on the fine
curve. The first version offset the code by 2 MHz at the 115 MHz average of K_fine, which near the
curve's lower knee is only about half that, so it read the gain as high and chose icp 0 or 1 at fast
(`doc/failures/logic-trim-code-offset.md`). Taking both signs cancels whatever frequency error the
integral path had left at the freeze. The new icp is the one whose (4 + icp) · TRIMREF is nearest
(4 + icp_old) times the measured difference. The word returns to f0 and the phase is given 16
cycles to relax before the integral path runs again. The trim takes 326 cycles.

The integral gain follows from K_fine: m · 2^g is 39 kHz / K_fine · 1024, that is KFINE · 4 / 2949,
with the mantissa kept in 4 to 7. The shift goes up only where 7.5 · 2^g would round to 8 · 2^g, so
1.4 MHz/LSB gives m = 7, g = 2 and 1.0 MHz/LSB gives m = 5, g = 3.

## Lock detection

The detector averages the accumulator over 128-cycle windows and calls a window steady when its
mean moved less than 50 kHz of code (KFINE / 2300) from the one before, once the expected move is
taken off. Lock is declared after three steady windows in a row with the TDC not saturated. In
LOCKWAIT the windows are 64 cycles, so lock takes at least four windows (1.7 µs). The 128-cycle
windows had spent 3.4 µs of the cold start on means that already agreed. A window is saturated
when fewer than 16 or more than 112 of its 128 bits are ones (8 and 56 of 64).

During a ramp the expected move is the move of the window before. The commanded ramp is used
instead for the first window, and whenever the move before was more than half the ramp away from
it, as after a jump. The code ramps at the local slope of the fine curve, which differs from the
115 MHz average by up to 30 % within a frame. Judged against the commanded ramp, two ramps of a
frame at 4.24 GHz on the fitted tt curve were steady only from 18.7 µs into the ramp; against the
move before, the logic bench's detector reports lock from 6.8 µs into every ramp. The lock test of the plan's first version does not hold (rule C4
below), so the threshold is on means. The detector's state can be read in LOCKDET.

The quantization cancelling of the integral path starts with LOCKWAIT, once the calibrations are
done, so that the flag is raised on the loop as it will run. Started only at the flag, the 100 ns
mean frequency at the flag was 109 kHz off at 4.24 GHz in the model (`doc/failures/logic-flag-wander.md`).

While frames run, the flag stays high and the detector keeps judging the ramps. After each 5 MHz
jump the integral path settles with the loop's zero, and in the logic bench on the fitted tt
parameters the detector reports lock again 6.8 µs into each ramp at most.

A code outside 16 to 239, either settled or pinned there with the TDC stuck for 127 cycles, means
that the band cannot hold the frame, and the loop closes again in the neighbour band on that side.
The sequence ends in FAIL when the neighbour fails too, when an acquisition times out (768 cycles)
or a settle takes more than 16 windows with the code inside the range, or when lock does not come
within 24 windows. In FAIL the pumps are off and `cal_fail` is set until CTRL.enable is cleared.

## Loss of lock

In LOCKED a loss of lock is two saturated windows in a row, or a window mean outside codes 16 to
239. It sets STATUS.lock_lost. The first loss re-closes the loop at f0 from the calibrated code and
waits for lock again; a second loss, or a re-close that fails, runs the band search and the whole
calibration again; a third ends in FAIL. The count of losses clears after 64 locked windows
(55 µs).

The test takes two windows because a 20 MHz step of the oscillator saturates the TDC for only about
3.6 µs at the tracking gain before the integral path has taken it up, and four windows of 128
cycles would catch that only at some alignments (`doc/failures/logic-loss-window-count.md`). Frames
never saturate a window in the model, so two is still clear of false alarms. In the logic bench
each of three such steps is flagged 2.3 µs after it.

## Frames

A frame is eight segments. Each segment ramps the word by 10 MHz over 3000 cycles, updating it every
8 cycles so that the handshake is always idle when it changes (the ramp step is 95444 · 2^-32 of N a
cycle, kept in a 32-bit accumulator). At the end of a segment the code, less the ramp's 10 MHz of
code, is stored for that segment, and the jump to the next segment follows. The jump reaches the
integral path one cycle before the word changes. The word takes six cycles to the first longer
divider interval and the code two to the DAC pins, so the code arrives five cycles ahead of the N
step, which matches the DAC filter's delay (R10). The jump carries 5 MHz of code (KFINE · 5 / 115)
and the ×4 boost for 75 cycles. From the second frame on, the jump instead moves the code to the
value stored for that segment in the frame before, again with the boost. With CTRL.no_ff the jumps
carry neither.

After the eighth segment the frame wraps by −115 MHz. The word and the code slew back over 256
cycles in 32 steps without boost (R16), the code to the value stored for segment 0.

A write of F0 takes effect at the next frame start, or at once when no frame is running. The code
store is cleared, and the new start code is interpolated from the two calibration points. If that
code, or the code 115 MHz above it, falls outside 16 to 239, the band cannot hold the frame and the
sequencer runs the band search and calibration again for the new f0 (R8). Otherwise the slew goes to
the new f0 and the interpolated code, and the ramp starts only after three steady windows there
(rule C1); `locked` is low during that wait.

## Rules from the review of the plan

These rules came out of the review of the plan (cases C1 to C4 in `doc/design_review.rst`) and hold
in the logic as built.

- C1. A frame start with an empty store preloads a code interpolated for the new f0 from the two
  settled calibration points, and the ramp starts only after lock there.
- C2. The search aims at the frame's centre, and after the last binary decision a 256-cycle count
  moves the band by the whole remaining error, followed by a recount.
- C3. Each calibration step is preloaded with the code the nominal K_fine gives for the new word,
  and the raised K_I stays on until the TDC leaves saturation. Without the preload the integral
  path slews 6 to 9 MHz/µs and the 115 MHz step would take 13 to 19 µs each way.
- C4. Over 128 cycles the accumulator moves by an even multiple of K_I, so a fixed 50 kHz threshold
  on its net move would demand exactly 64 ones. Lock compares window means instead.

## Cold-start time

The table gives the cycles spent in each state from CTRL.enable to `locked`, counted by the logic
bench (`build/bin/jclogic tests/cases/model_params_fitted_tt.txt`) around the model with the
parameters that the model bench fitted to the schematic block runs at tt. BIAS, REG and VCO are
fixed waits for the analog start-up, and the rest depends on the loop.

| state | 4.20 GHz | 4.24 GHz | 4.28 GHz |
|---|---|---|---|
| IDLE | 1 | 1 | 1 |
| BIAS | 151 | 151 | 151 |
| REG | 302 | 302 | 302 |
| VCO | 46 | 46 | 46 |
| SEARCH | 537 | 537 | 803 |
| CLOSE | 225 | 228 | 155 |
| KFINE | 649 | 507 | 619 |
| TRIM | 326 | 326 | 326 |
| GAIN | 1 | 1 | 1 |
| LOCKWAIT | 258 | 258 | 258 |
| total cycles | 2496 | 2357 | 2662 |
| µs | 16.64 | 15.71 | 17.75 |

`jcmodel` on the parameters of the model bench at each corner (model, schematic fits) gives these
lock flags and `lock_us`, the later of the flag and the last 100 ns mean more than 100 kHz off in
the 2.5 µs after it:

| corner | flags at 4.20 / 4.24 / 4.28 GHz | lock_us | K_fine read |
|---|---|---|---|
| tt | 16.63 / 15.71 / 17.74 µs | 17.74 | 1.87 to 1.96 MHz/LSB |
| slow | 17.31 / 18.06 / 17.80 µs | 18.06 | 1.75 to 1.79 MHz/LSB |
| fast | 18.97 / 18.80 / 17.18 µs | 20.63 | 1.73 to 1.80 MHz/LSB |

At fast the flags are within 20 µs, but the loop's own wander in lock (135 kHz at fast, the
`lock_wander` row) keeps the 100 ns mean straying past 100 kHz until 20.63 µs, and it was 114 kHz
off at the 4.28 GHz flag. The start there waits for the wander to come down, not for the sequence.
At fast the searches at 4.20 and 4.24 GHz also take two recounts (873 and 875 cycles).

The starts met 20 µs once KNOM stood for the oscillator as designed. It used to stand for the
typed 1.4 MHz/LSB, so the 115 MHz preload landed 27 to 46 MHz beyond the target and KFINE took 900
to 1080 cycles (`doc/failures/logic-kfine-preload-slope.md`). The rest came from the longer freeze
of the step back to f0, the 200 kHz agreement of the calibration windows and the 64-cycle windows
of LOCKWAIT (`doc/attempts.md`). A search recount adds 266 cycles, and a regulator or oscillator
later than the fixed waits one window of 69. A neighbour-band retry after calibration repeats CLOSE
and KFINE, which is outside 20 µs; it is taken only when the searched band cannot hold the frame.

On the typed tt parameters, whose fine curve is a straight 1.4 MHz/LSB, the cold starts take 2738,
2795 and 2671 cycles (18.3, 18.6 and 17.8 µs). That file no longer stands for the design, and the
logic bench's `knom_reset` case fails on it.
