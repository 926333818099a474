# Sequencer, band search, calibration and frames

The logic top `jc_logic` starts the synthesizer from a single register write. With CTRL.enable set,
`jc_seq` turns on the bias, then the regulator, then the oscillator and divider with the pumps off
(`en_pump` low holds the PFD in reset, and R_p holds vp at V_cm), DAC code 128 and the modulator at
an integer word. It finds the band by counting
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
smaller error would only chase the count's own error.

The one-edge error of the 64 and 128-cycle counts (65.6 and 32.8 MHz) is larger than a band step
(22 to 30 MHz), so wherever a trial band lies within that of the centre, the phase of clk_div against
clk_ref decides its bit, and a bit that goes the wrong way leaves the 256-cycle count a few bands off.
The band then moves by that error in nominal steps, counting a step while more than three quarters
of one remains, and the search ends there without another count; the error left sets the close
preload. The steps grow to 30 MHz in the upper bands at slow, so rounding at a half moved one band
too far there. Each band change waits 2 cycles before the count starts, and the searches of the
logic bench's starts on the fitted tt file take 537 to 540 cycles. Over the bench's sweep of f0 and
of the count's phase on that file the frame's centre landed within 30.8 MHz of code 128, where the
bench allows 41.5 MHz.

The waits of BIAS, REG and VCO match the start-up times of the tt parameters with little to spare.
When the oscillator starts late, the first 64-cycle window holds fewer edges than any band gives
(below 48), and the count is taken again, up to seven times, before bit 3 is decided. Deciding on
such a count would keep bit 3 and send the search to the upper bands, several bands from the centre. The
window after a late one may hold the oscillator's start and read a few edges short, so it is taken
once more as well. At fast the regulator needs 2.8 µs, the oscillator starts 0.5 µs into the search,
and the partial window read 63 edges where band 8 gives 67. Bit 3 then went the wrong way and every
start at fast paid the 266-cycle recount that the search then made (`doc/failures/logic-search-partial-window.md`).
The extra window costs 69 cycles there.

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
miss, and none is made. The step back goes toward the preload. It used to follow the TDC bit of the
cycle after the reversal, which may already have flipped again, and at slow it then moved the code
7 LSB further past its target (`doc/failures/logic-kfine-reversal-sign.md`). The step back after a
move to the band above gets neither the doubled gain nor the step back at the reversal, as
described under Neighbour band.

The pump trim holds the integral path frozen at the settled f0 code and offsets the word by +874
and then −874 LSB (±2.0 MHz). The proportional path alone then holds each offset as a static phase,
so the TDC's ones at each offset differ by an amount inversely proportional to
K_prop·R_p·I_cp. A word offset moves the target by exactly 2 MHz wherever the code sits on the fine
curve. The first version offset the code by 2 MHz at the 115 MHz average of K_fine, which near the
curve's lower knee is only about half that, so it read the gain as high and chose icp 0 or 1 at fast
(`doc/failures/logic-trim-code-offset.md`). Taking both signs cancels whatever frequency error the
integral path had left at the freeze. The new icp is the one whose (4 + icp) · TRIMREF is nearest
(4 + icp_old) times the measured difference. The ones are counted over 64 cycles at each offset and
the difference is doubled, because TRIMREF stands for 128-cycle counts. Counts of 128 cycles took
0.85 µs more and chose the same icp at tt and fast. At slow they chose icp 4 instead of 5 at
4.28 GHz. The word returns to f0 and the phase is given 16 cycles to relax before the integral path
runs again. The trim takes 198 cycles.

The integral gain follows from K_fine: m · 2^g is 39 kHz / K_fine · 1024, that is KFINE · 4 / 2949,
with the mantissa kept in 4 to 7. The shift goes up only where 7.5 · 2^g would round to 8 · 2^g, so
1.4 MHz/LSB gives m = 7, g = 2 and 1.0 MHz/LSB gives m = 5, g = 3.

## Neighbour band

The search leaves the frame's centre within a band step and one count of code 128, and on the
fitted curves of every corner the chosen band then holds the frame with room at both ends. A band
whose fine range falls short on one side still shows its code 128 where the count saw it, so the
search cannot tell. The shortfall appears at the close for the frame's start and at the step up for
its top, and the sequencer then moves once to the neighbour band on that side. What has been
measured in the chosen band and still holds is kept, so a retry repeats only one acquisition.

- At the close, a settled code below 16 means that f0 lies below the band. A settled code above 239
  less KNOM means that the top cannot fit, because the fine curve only flattens toward 239. The
  band moves one step, the search's error moves by one nominal step (STEP), and the loop closes again
  with the preload that follows. K_fine has not started.
- At the step up, a top above 239 moves the band up one step, and the word stays at f0 + 115 MHz.
  The codes of the band above lie about one band step lower, so the close's code less a nominal band
  step of codes (STEP at KNOM, 13 LSB) serves as f0's code there, for the preload of this step and,
  corrected for the lower knee, of the step back. No second close is made. The step back then holds
  its freeze for 48 cycles only, because its preload is predicted rather than settled.
- A code found outside 16 to 239 later, at the step back, closes again in the neighbour band and
  calibrates again. It is not seen on the fitted curves.

We decide at the close, and carry the step up into the band above, because each acquisition in this
loop takes 1 to 2 µs. A retry after the whole K_fine calibration repeated the close and both steps
and took 22 to 25 µs.

In the band above, f0 lies one band step lower on the curve than in the searched band, which puts
it near the lower knee. Below code 88 the fine curve's gain falls from three quarters of KNOM's
slope to a third at code 72, so a band step there takes more codes than the nominal 13. A predicted
f0 code below 88 therefore moves down by half its distance to 88 once more for the step back's
preload. For example at 4.28 GHz on the fitted tt curve, with band 11 squeezed at the top (case
`retry_high_4280`), the close settles at code 91.9 and f0 lies at code 73.4 in band 12. The plain
prediction is 79.2, and the knee takes it to 74.8. The step up keeps the plain prediction, because
the knee lengthens the 115 MHz span above f0 by about as much, and it landed within 0.4 LSB of its
target (138.0 against 138.4).

The step back also runs without the doubled gain and without the step back at the first reversal.
Both stand for a long slew after a large preload miss, while here the 48-cycle hold ends with the
TDC still on its rail from the word step. With them and the plain prediction, the code ran from
79.2 to 68.6, onto the flat part below code 72, and crawled back for 2 µs. The calibration windows,
which must agree within 200 kHz of code at the average gain (0.1 LSB, about 80 kHz at code 73),
agreed only in the sixth window, and the start locked after 20.06 µs
(`doc/failures/logic-retry-step-back-knee.md`).

The fine curve is flat below code 72 and above 184 (0.3 to 0.8 MHz/LSB), so a target just past code
16 or 239 first draws the code through 50 to 80 LSB at the raised gain of 0.08 LSB a cycle. At tt the
close then timed out with the code still inside the range and the start ended in FAIL
(`doc/failures/logic-retry-close-timeout.md`). An acquisition that has run more than 20 LSB beyond
its preload toward 16 or 239, with the TDC on its rail for 48 cycles, therefore jumps to that code and
holds it with the integral path frozen. After 48 cycles the ones of the next 64 tell on which side of
the target the oscillator runs there. More zeros at 16, or more ones at 239, put the target outside
the band, and the neighbour is taken at once. Otherwise the acquisition resumes halfway between the
edge and the code it left. In the normal starts of the three corners the close ran at most 9 LSB
from its preload and the step up 14 LSB, so the probe never acts there. It does act when a preload
misses by more than 20 LSB, for example on a curve 50 % off KNOM, and then costs the probe's 112
cycles and the way back from halfway. A shorter probe and a resume from the code it left both sent
such starts into FAIL (`doc/failures/logic-retry-probe.md`). A close that times out while the TDC
still pushes toward one end also tries the neighbour on that side.

## Lock detection

The detector averages the accumulator over 128-cycle windows and calls a window steady when its
mean moved less than 50 kHz of code (KFINE / 2300) from the one before, once the expected move is
taken off. Lock is declared after three steady windows in a row with the TDC not saturated. In
the LOCKWAIT of a start the windows are 64 cycles, so lock takes at least four windows (1.7 µs). The 128-cycle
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

The detector judges the integral path, so the flag says nothing about the 100 ns mean. The datasheet
gives its promise in frequency terms (`datasheet.md`, Lock flag): no error above about 110 kHz held
through the last three 64-cycle windows at the rise of a cold start, about 55 kHz on 128-cycle
windows, and after the rise nothing but the absence of a loss of lock.

The sequence ends in FAIL when the neighbour band cannot hold the frame either, when the close times
out (768 cycles) with its code inside the range and the TDC off its rail, when a K_fine step times
out or takes more than 16 settle windows with its code inside the range, or when lock does not come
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

The re-close waits for lock on 128-cycle windows. With the bench's 20 MHz step held on, the loop sits
near the lower knee at tt, and its 64-cycle means moved by about the 50 kHz threshold from one window
to the next. Three steady windows in a row then took 24 windows, the limit, and came or did not with
the start's timing (`doc/failures/logic-relock-short-windows.md`). On 128-cycle windows the re-close
locked 12 µs after the loss in a model run of the same step.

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
store is cleared, and the new start code is interpolated from the two calibration points at the
calibrated K_fine. The band holds the new frame only where its fine gain stays near the calibrated
one, so the interpolated start code must be 88 or more and the code 115 MHz above it 180 or less.
Otherwise the sequencer runs the band search and calibration again for the new f0 (R8, R26). On
the fitted curves of the three corners the local gain at those two interpolated codes is 0.6 to 0.8
of the calibrated average, and toward 16 and 239 it falls below half of it. Inside the usable range
the slew goes to the new f0 and the interpolated code, and the ramp starts only after three steady
windows there (rule C1). `locked` is low during that wait.

The first version took any frame whose interpolated codes lay within 16 to 239. Locked and chirping
at 4.20 GHz in band 8 on the fitted tt curve, a write of 4.28 GHz then stayed in band 8 with its
codes interpolated at 135 to 196, while the oscillator needed codes 137 to 211, where the local gain
falls to 0.43 of the calibrated. The jumps' feed-forward and the quantization cancelling no longer
matched the oscillator, and the last two segments never came within 100 kHz before their next jump
(`doc/failures/logic-frame-write-flat-gain.md`). The logic bench writes f0 in segment 3 of a frame
and judges the new frame as the relock row does: each jump must be within 100 kHz 2 µs after it and
stay there up to eight cycles before the next jump. The ramp after the new frame's wrap must follow
within 100 kHz in 1 µs means from 2 µs after the wrap's slew. For writes from the 4.20 GHz frame in
band 8 (model, fitted tt parameters, `build/bin/jclogic` with the new f0 stepped):

| new f0 | top code, interpolated | least local gain in the frame | 16 to 239: band, worst jump, ramp after the wrap | 88 to 180: band, worst jump, ramp after the wrap |
|---|---|---|---|---|
| 4.21 GHz | 159 | 0.91 | 8, 0.83 µs, 2 kHz | the same |
| 4.22 GHz | 165 | 0.91 | 8, 0.91 µs, 4 kHz | the same |
| 4.23 GHz | 170 | 0.91 | 8, 0.92 µs, 8 kHz | the same |
| 4.24 GHz | 175 | 0.87 | 8, 10.37 µs, 9 kHz | the same |
| 4.25 GHz | 180.3 | 0.72 | 8, 1.59 µs, 16 kHz | 10, 0.88 µs, 5 kHz |
| 4.26 GHz | 186 | 0.58 | 8, 10.60 µs, 36 kHz | 10, 0.86 µs, 6 kHz |
| 4.27 GHz | 191 | 0.49 | 8, 18.74 µs, 69 kHz | 10, 0.90 µs, 7 kHz |
| 4.28 GHz | 196 | 0.43 | 8, 19.02 µs, 66 kHz | 11, 1.61 µs, 8 kHz |

A search and calibration puts the new frame's lock 11.4 to 12.7 µs after the old frame's end, against
7.7 µs without. The 4.24 GHz write stays in band 8 under either rule. Its last segment crosses the
division 29 (4.35 GHz), and one 100 ns mean there strayed to 108 kHz 10.4 µs after the jump. A
rewrite of the 4.28 GHz frame in band 11 strayed the same way where its segment 4 reaches the
division 29 (`doc/failures/logic-frame-integer-wander.md`). The bench's cases
`frame_write_inside` (4.20 to 4.21 GHz) and `frame_write_80mhz` (4.20 to 4.28 GHz) expect no search
where the frame's least local gain is 0.75 of the calibrated or more, and a search below 0.65.

The case `frame_write_80mhz_refit` runs on 0.6 of the fitted curve, beyond the K_fine range below.
No band then holds 115 MHz within its usable range, and the search puts the 4.28 GHz frame in band 11
with its start on the flat lower part. Its jumps settle within 1.3 µs. At the wrap, however, the code
stored for segment 0 is 65 where the frame starts at 41, because the store takes the ramp's 10 MHz
off at the calibrated K_fine, and the local gain at the frame's start is a quarter of it. Without the
boost the wrap's error takes 5 µs to come within 100 kHz, and the ramp's first judged 1 µs mean
misses by 129 kHz. The bench reports that figure without judging it
(`doc/failures/logic-wrap-flat-reload.md`).

## Rules from the review of the plan

These rules came out of the review of the plan (cases C1 to C4 in `doc/design_review.rst`) and hold
in the logic as built.

- C1. A frame start with an empty store preloads a code interpolated for the new f0 from the two
  settled calibration points, and the ramp starts only after lock there.
- C2. The search aims at the frame's centre, and after the last binary decision a 256-cycle count
  moves the band by the whole remaining error. The recount that followed it is gone (R29).
- C3. Each calibration step is preloaded with the code the nominal K_fine gives for the new word,
  and the raised K_I stays on until the TDC leaves saturation. Without the preload the integral
  path slews 6 to 9 MHz/µs and the 115 MHz step would take 13 to 19 µs each way.
- C4. Over 128 cycles the accumulator moves by an even multiple of K_I, so a fixed 50 kHz threshold
  on its net move would demand exactly 64 ones. Lock compares window means instead.

## Cold-start time

The table gives the cycles spent in each state from CTRL.enable to `locked`, counted by the logic
bench (`build/bin/jclogic tests/cases/model_params_fitted_tt.txt`, model) around the model with the
parameters that the model bench fitted to the schematic block runs at tt. BIAS, REG and VCO are
fixed waits for the analog start-up, and the rest depends on the loop. The retry starts are the
bench's `retry_low` and `retry_high` cases. Each squeezes the band that the search picks on one
side, with its code 128 kept, until f0 lies 2 MHz below the band's code 16 (low) or f0 + 115 MHz
2 MHz above its code 239 (high). A low retry moves down a band within CLOSE, and a high one moves up
a band within KFINE.

| state | normal 4.20 GHz | 4.24 GHz | 4.28 GHz | low retry 4.20 GHz | 4.24 GHz | 4.28 GHz | high retry 4.20 GHz | 4.24 GHz | 4.28 GHz |
|---|---|---|---|---|---|---|---|---|---|
| IDLE | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| BIAS | 151 | 151 | 151 | 151 | 151 | 151 | 151 | 151 | 151 |
| REG | 302 | 302 | 302 | 302 | 302 | 302 | 302 | 302 | 302 |
| VCO | 46 | 46 | 46 | 46 | 46 | 46 | 46 | 46 | 46 |
| SEARCH | 537 | 537 | 540 | 537 | 537 | 540 | 537 | 537 | 540 |
| CLOSE | 226 | 217 | 285 | 504 | 491 | 581 | 205 | 195 | 259 |
| KFINE | 586 | 575 | 504 | 671 | 581 | 597 | 901 | 891 | 913 |
| TRIM | 198 | 198 | 198 | 198 | 198 | 198 | 198 | 198 | 198 |
| GAIN | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| LOCKWAIT | 258 | 258 | 258 | 258 | 258 | 258 | 258 | 258 | 258 |
| total cycles | 2306 | 2286 | 2286 | 2669 | 2566 | 2675 | 2600 | 2580 | 2669 |
| µs | 15.37 | 15.24 | 15.24 | 17.79 | 17.11 | 17.83 | 17.33 | 17.20 | 17.79 |

`jcmodel` on the parameters of the model bench at each corner (model, schematic fits, parameter
files of `signoff sim signoff/jurachirp.toml model --corner CORNER`) gives these lock flags and
`lock_us`, the later of the flag and the last 100 ns mean more than 100 kHz off in the 2.5 µs after
it:

| corner | flags at 4.20 / 4.24 / 4.28 GHz | lock_us | K_fine read |
|---|---|---|---|
| tt | 15.37 / 15.23 / 15.23 µs | 15.37 | 1.94 to 1.99 MHz/LSB |
| slow | 15.94 / 17.04 / 15.44 µs | 17.04 | 1.75 to 1.78 MHz/LSB |
| fast | 15.88 / 14.99 / 14.84 µs | 15.88 | 1.97 to 2.00 MHz/LSB |

The same runs' `lock_sweep_us` (row `lock_time_sweep`) is the slowest `lock_us` of 1610 cold starts:
f0 from 4.20 to 4.28 GHz in 0.5 MHz steps, each with the oscillator's start-up time moved in ten
steps over one divider period, so that the first band count meets ten phases of clk_div against
clk_ref. It reads 16.21 µs at tt (f0 4.2045 GHz), 17.93 µs at slow (4.2410 GHz, start-up 4.03 ns
later) and 17.21 µs at fast (4.2140 GHz). While the search recounted after its move, the slow sweep
reached 21.33 µs, with 29 starts over 20 µs (`doc/failures/logic-search-one-edge-recounts.md`).

The logic bench run on the same parameter files gives these lock times (model):

| corner | normal 4.20 / 4.24 / 4.28 GHz | low retry | high retry |
|---|---|---|---|
| tt | 15.37 / 15.24 / 15.24 µs | 17.79 / 17.11 / 17.83 µs | 17.33 / 17.20 / 17.79 µs |
| slow | 15.95 / 17.05 / 15.45 µs | 18.97 / 18.75 / 19.31 µs | 18.49 / 18.41 / 17.97 µs |
| fast | 15.89 / 15.00 / 14.85 µs | 18.21 / 18.07 / 17.98 µs | 18.24 / 18.50 / 18.29 µs |

Every retry start locks within 19.31 µs, the slowest being the low retry at 4.28 GHz on the slow
file. The high retries' step back lands near the new band's lower knee (codes 73 to 92 on the tt file), where the loop settles slowly. Before the knee
was taken into the step back's preload, the tt file's high retry at 4.28 GHz locked after
20.06 µs (`doc/failures/logic-retry-step-back-knee.md`).

Off the tt file the logic bench misses only on cases that were set up for it (`knom_reset` at slow,
`clk_div_161` and `clk_div_182` at fast, and `kfine_minus50pct` at both). Every other case passes on
both files, the frame writes and the lock flag's case among them.

The starts met 20 µs once KNOM stood for the oscillator as designed. It used to stand for the
typed 1.4 MHz/LSB, so the 115 MHz preload landed 27 to 46 MHz beyond the target and KFINE took 900
to 1080 cycles (`doc/failures/logic-kfine-preload-slope.md`). The rest came from the longer freeze
of the step back to f0, the 200 kHz agreement of the calibration windows and the 64-cycle windows
of LOCKWAIT (`doc/attempts.md`). A late oscillator adds one or two windows of 69 cycles to the
search. The 64-cycle trim counts took 0.85 µs off every start, and the extra first window of
the search 1.3 µs more at fast. Before the neighbour band was decided at the close, a high retry
took 22.1 to 25.4 µs on the tt file and a low one ended in FAIL.

On the typed tt parameters, whose fine curve is a straight 1.4 MHz/LSB, the preloads miss by more
than 20 LSB and the probe acts. The cold starts take 3544, 3513 and 2944 cycles (23.6, 23.4 and
19.6 µs), against 18.2 to 18.4 µs before these changes. That file no longer stands for the design, and
the logic bench's `knom_reset` case fails on it.

## Fine gain off the fitted curve

KNOM, from which the start preloads its codes, stands for the fitted tt curve (`registers.md`). The
fitted K_fine of the three corners differs from tt's by about −8 % and +8 % (osc_kfine 4.54e8, 4.91e8
and 5.29e8 Hz/V at slow, tt and fast). The layout adds its own share. K_fine at a given output
frequency scales with the tank's inductance, and the tank lines to the coil (about 150 µm a side,
which the schematic carries as 30 fF a side only) add about 0.08 nH as a tight pair, 5 % of the
1.5 nH coil. The extracted capacitance at the varactors' gate nodes, carried as 8 and 12 fF, moves
the fine varactor's share by about 1 %. We allow ±7 % for the layout, so a start must lock within
20 µs with the fine curve anywhere from 0.85 to 1.15 of the fitted one and KNOM at its reset. The
logic bench scales each band's curve about its code 128 (cases `kfine_minus15pct_*`,
`kfine_plus15pct_*` and `kfine_1p8_4240`, which is 1.04):

| file | 0.85 at 4.20 / 4.24 / 4.28 GHz | 1.15 at 4.20 / 4.24 / 4.28 GHz |
|---|---|---|
| tt | 16.07 / 15.21 / 16.83 µs | 16.86 / 16.88 / 17.23 µs |
| slow | 19.27 / 18.59 / 18.98 µs | 16.13 / 16.80 / 16.47 µs |
| fast | 16.89 / 16.82 / 16.42 µs | 16.42 / 16.27 / 16.44 µs |

The scale applies to each file's own curve, so the slow row reaches 0.78 of the tt curve, and its
start at 4.20 GHz keeps 0.7 µs. On the tt file the margin ended near 0.82 while the search at
4.28 GHz still recounted; it has not been measured since. Below it the
step up's preload misses by more than about 15 LSB, the doubled slew runs some 7 LSB past the
target before the TDC leaves its rail, and at 20 LSB from the preload the edge probe acts on a
target inside the band. The acquisition then resumes halfway to
code 239 and comes back, which costs about 3 µs. At 0.80 the start at 4.28 GHz, whose search then
recounted, locked after 20.85 µs (`doc/failures/logic-kfine-probe-overshoot.md`). An earlier slow
file's start at 4.20 GHz on 0.85 of its curve went the same way, with the probe acting at code 170.

The 1.0 MHz/LSB (0.58) and ±50 % curves lie beyond the range and are held to 40 µs. On the 1.0 MHz/LSB
and −50 % curves the frame reaches the flat parts of the band, the quantization cancelling set from
the 115 MHz average no longer matches the local gain at f0, and the 100 ns mean wanders by 130 to
160 kHz in lock. Their check of the 100 ns mean at the flag then passes or fails with the flag's
timing. In runs of the logic bench that differed only in the step's probe travel (24, 26, 27 and 30
LSB), it read −101, 23, 44 and 19 kHz on the 1.0 MHz/LSB curve and −35, −68, −67 and −103 kHz on the
−50 % curve.
