# Registers

The logic has one register bus in the clk_ref domain: a 5-bit address, 16-bit write and read data,
and a write enable sampled on the rising edge. Read data is a plain decode of the address, so a read
has no side effects and `re` is not used. Addresses that are not listed read as zero and ignore
writes.

## Map

| addr | name | access | reset | contents |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000 | control bits |
| 0x01 | F0_LO | rw | 0x0000 | frame start word N[15:0] |
| 0x02 | F0_HI | rw | 0x001C | frame start word N[20:16], commits the pair |
| 0x03 | MAN_BAND | rw | 0x0008 | band for manual mode |
| 0x04 | MAN_CODE | rw | 0x8000 | accumulator code for manual mode |
| 0x05 | MAN_GAIN | rw | 0x0117 | m, g and icp for manual mode |
| 0x06 | WORD_LO | rw | 0x0000 | manual word N[15:0] |
| 0x07 | WORD_HI | rw | 0x001C | manual word N[20:16], applies the word |
| 0x08 | JUMP | rw | 0x0000 | feed-forward step of a manual jump |
| 0x09 | KNOM | rw | 0x3AD7 | nominal code difference for 115 MHz |
| 0x0A | STEP | rw | 0x2AAB | nominal band step |
| 0x0B | TRIMREF | rw | 0x002E | expected TDC response of the pump trim |
| 0x10 | STATUS | r, w1c | 0x0800 | sequencer status |
| 0x11 | KFINE | r | 0x3B9A | measured code difference for 115 MHz |
| 0x12 | TRIM | r | 0x0117 | m, g and icp in use |
| 0x13 | CODE | r | 0x8000 | accumulator code |
| 0x14 | COUNT | r | 0x0000 | last frequency count |
| 0x15 | LOCKDET | r | 0x0000 | lock detector |

KNOM, STEP, TRIMREF and LOCKDET are additions to the block's first map. The first three hold the
nominal values that the calibration starts from, so that the model can set them per corner. LOCKDET
shows the lock detector, which the logic bench reads to check lock detection during a ramp.

KNOM resets to the oscillator as designed. The fine curve that the model bench fits to the
schematic oscillator at tt (`tests/cases/model_params_fitted_tt.txt`) takes 58.84 LSB for 115 MHz
centred on code 128 at 4.2975 GHz, the centre of the middle frame (f0 = 4.24 GHz), interpolated
between bands 9 and 10. The curve is S-shaped and steeper in the upper bands, so the same span takes
61.6 LSB in band 7 and 58.3 LSB in band 11. The logic bench checks the reset value against its
parameter file to 1 % (case `knom_reset`).

## Fields

Words are N = f / 150 MHz with 5 integer and 16 fraction bits, so one word LSB is 2.289 kHz (for
example 4.24 GHz is 28.2667, word 0x1C4444). Codes are accumulator codes in DAC LSB with 8 fraction
bits; internally the accumulator keeps 10.

| register | bits | field | meaning |
|---|---|---|---|
| CTRL | 0 | enable | 1 runs the cold start; 0 powers everything down and resets the sequence |
| CTRL | 1 | chirp | frames run while locked; a cleared bit stops at the end of the frame |
| CTRL | 2 | manual | closes the loop at once from the MAN_* registers, without search or calibration |
| CTRL | 3 | no_ff | jumps carry no feed-forward step, no stored-code reload and no gain boost |
| F0_LO | 15:0 | f0[15:0] | held until F0_HI is written; reads return the committed f0 |
| F0_HI | 4:0 | f0[20:16] | commits f0 when 1835008 ≤ f0 ≤ 1869961 (the words nearest 4.20 and 4.28 GHz), else sets STATUS.error and keeps the old f0 |
| MAN_BAND | 3:0 | band | band in manual mode, followed while manual |
| MAN_CODE | 15:0 | code | preloaded when manual mode starts |
| MAN_GAIN | 2:0 | m | integral gain mantissa in manual mode |
| MAN_GAIN | 5:3 | g | integral gain shift in manual mode, K_I = m · 2^(g−10) LSB |
| MAN_GAIN | 8:6 | icp | pump trim in manual mode, I_cp = I_nom · (4 + icp) / 8 |
| WORD_LO | 15:0 | word[15:0] | held until WORD_HI is written |
| WORD_HI | 4:0 | word[20:16] | applies the manual word |
| WORD_HI | 15 | jump | also applies JUMP as a feed-forward step with the gain boost, one cycle ahead of the word, unless no_ff |
| JUMP | 15:0 | step | signed code step |
| KNOM | 15:0 | nominal | code difference that the nominal K_fine gives for 115 MHz; the reset value is 58.84 LSB (1.95 MHz/LSB), below |
| STEP | 15:0 | band_step | nominal band step in word LSB (10923 is 25 MHz) |
| TRIMREF | 7:0 | reference | change of TDC ones between the trim's −2 and +2 MHz word offsets (∓874 LSB), 128 cycles each, at the nominal K_prop·R_p·I_cp |
| STATUS | 3:0 | state | sequencer state, see below |
| STATUS | 4 | locked | as the `locked` pin |
| STATUS | 5 | lock_lost | set on a loss of lock; write 1 to clear (a loss in the same cycle wins) |
| STATUS | 6 | cal_fail | as the `cal_fail` pin |
| STATUS | 7 | error | set by a refused F0 write; write 1 to clear |
| STATUS | 11:8 | band | band in use |
| STATUS | 12 | chirp | frame generator running |
| STATUS | 15:13 | segment | segment of the frame |
| KFINE | 15:0 | diff | settled code at f0 + 115 MHz less that at f0, so K_fine = 115 MHz / (KFINE / 256); KNOM until measured |
| TRIM | 8:0 | m, g, icp | as MAN_GAIN, the values in use |
| CODE | 15:0 | code | accumulator code, upper 16 of its 18 bits |
| COUNT | 9:0 | count | clk_div edges in the last band-search window |
| LOCKDET | 2:0 | steady | steady windows in a row, up to 7 |
| LOCKDET | 3 | saturated | the last window was saturated |
| LOCKDET | 6:4 | saturated_run | saturated windows in a row, up to 7 |

## Sequencer states

| STATUS.state | name | what happens |
|---|---|---|
| 0 | IDLE | everything off |
| 1 | BIAS | bias on |
| 2 | REG | regulator on |
| 3 | VCO | oscillator and divider on, pumps off, code 128, integer word |
| 4 | SEARCH | band search by counting clk_div |
| 5 | CLOSE | pumps on, word f0, acquisition with raised gain |
| 6 | KFINE | settled codes at f0 + 115 MHz and back at f0 |
| 7 | TRIM | pump trim with the integral path frozen |
| 8 | GAIN | m and g from the measured K_fine |
| 9 | LOCKWAIT | waiting for three steady windows |
| 10 | LOCKED | locked; frames run when CTRL.chirp is set |
| 11 | MANUAL | loop closed from the MAN_* registers |
| 12 | FAIL | cal_fail, pumps off until CTRL.enable is cleared |
