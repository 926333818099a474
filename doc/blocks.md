# Blocks and ports

Each leaf block is one subcircuit in `circuits/NAME.spice`, and the loop top `circuits/jc_pll.spice`
only instantiates them. Supplies are `vdd` (1.2 V, 5 % either way) and `vss`. `vreg` is the regulator's
1.0 V output, which feeds the oscillator's centre tap and the CML divider cell. Logic-driven bits are CMOS
levels of the 1.2 V domain. In the loop they come from the co-simulated logic through a bridge with the
edges and source resistance of a standard cell, and in benches from sources with 50 ps edges through 1 kΩ.

## Ports

| cell | ports, in order | notes |
|---|---|---|
| `bias_bm` | `vdd vss en ib_vco ib_cml ib_buf ib_ldo ib_ref icp_ref` | every output sources current into a diode-connected NMOS in the receiving block; `ib_vco`, `ib_cml`, `ib_buf` 50 µA from the beta-multiplier; `icp_ref` 50 µA, `ib_ldo` and `ib_ref` 10 µA from V_x/R_x, R_x an rppd of R_p's width and segment |
| `ldo` | `vdd vss en ib vout` | 1.0 V, load up to 7 mA (oscillator core and CML cell), quiescent at most 0.4 mA |
| `vref` | `vdd vss en ib vrefdac vcm vvar vth` | quiet references: `vrefdac` 1.0 V for the DAC ladder, `vcm` 0.6 V return of R_p that sources and sinks the pump current, `vvar` 1.0 V gate bias of both varactors (no DC load), `vth` 0.6 V threshold of the comparator (no DC load) |
| `vco` | `tank_p tank_n vss band3 band2 band1 band0 vfine vprop vvar ib en` | NMOS cross-coupled pair and tail; the coil and its centre tap at `vreg` are outside |
| `outbuf` | `in_p in_n out_p out_n vdd vss ib` | CML pair into 100 Ω differential |
| `cml23` | `in_p in_n modin p out modout vreg vdd vss ib` | first 2/3 cell, CML at `vreg`, CMOS `modin`, `p`, `out`, `modout` |
| `tspc23` | `clk modin p out modout vdd vss` | 2/3 cells 2 to 4 |
| `refbuf` | `ref_in clk_ref vdd vss` | 150 MHz sine in, CMOS clock out |
| `pfd` | `ref div en up upb dn dnb vdd vss` | tristate NAND PFD, reset delay at least 150 ps; `en` low holds the reset, so neither pump switches on |
| `cp_tdc` | `up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk bit vth vdd vss` | proportional pump into `vp`, TDC pump into `vint`, comparator clocked by `clk`, one-bit feedback |
| `cp_cancel` | `cxs cx5 cx4 cx3 cx2 cx1 cx0 clk icp2 icp1 icp0 icp_ref vp vdd vss` | signed charge DAC into `vp` while `clk` is low, mirrored from cp_tdc's `icp_ref` with the pump's trim |
| `prop_rc` | `vp vcm vprop vss` | R_p from `vp` to `vcm`, C_p at `vp`, second RC to `vprop` |
| `dac_r2r` | `d7 d6 d5 d4 d3 d2 d1 d0 vref vfine vdd vss` | 8-bit R-2R, two-pole RC at the output |

The coil is `models/coil_pi.spice`, `coil_pi p n ct vss`: 1.5 nH differential, Q = 10 at 4.3 GHz, with its
shunt capacitances. It is outside the IP.

## References

`vref` builds every quiet level from one node. The 10 µA of `ib_ref` flows through an rppd and a
diode-connected NMOS, which puts `ib` at about 0.6 V, and a 480 kΩ, 7.4 pF filter takes that to `vf` for
both amplifiers. A start-up bypass shorts the filters for about 2.5 µs after `en` rises.

`vcm` is the return of R_p, so the whole pump current flows into or out of it, up to 0.69 mA at icp = 7
and for microseconds at a time during acquisition. Whatever impedance it keeps adds to R_p near the
crossover. It is driven by a class-AB pair of source followers, an NMOS of 1200/0.3 µm from `vdd` and a
PMOS of 2400/0.2 µm to `vss`, at 1.25 to 1.6 mA from slow to fast. A replica stack at about 20 µA
between the two gates sets that current. Their output is 1/(gm_n + gm_p) and stays there far beyond 20
MHz, so no fast loop is needed. A symmetric OTA with mirrors of 2 drives the gate pair and removes the
error below its crossover of 1.2 to 3 MHz, and 15 pF on each gate keeps the followers' Cgs from lifting
the output impedance towards the OTA's. Either follower can carry several times its quiescent current,
so the pump's current at the largest trim leaves the output in regulation.

We chose the pair over a regulator with a high-impedance output, whose impedance near its loop's
crossover is about that of the bypass capacitor there. Against 37 pF it would need a crossover above 100
MHz to hold 35 Ω. The price is headroom at slow, where the NMOS gate sits 0.24 V under `vdd` and the
PMOS gate 0.23 V above `vss`. That is why the NMOS is 0.3 µm long (the halo raises its threshold at
minimum length) and why the OTA's mirrors are wide.

`vrefdac` feeds the fine DAC's ladder, which draws 0 to 101 µA and a different current at every code
(58.8 µA at 127, 25.4 µA at 128). Any impedance that the reference keeps between a few hundred kHz and
the DAC's poles turns the code pattern into a wander of vfine (`doc/failures/dac-reference-sag.md`), so
it is a shunt regulator. A PMOS source gives the regulated node a fixed current, 0.79 mA at tt and
0.64 mA at slow, where it runs in triode at 0.15 V of headroom. An NMOS shunt of 60/0.13 µm sinks what
the ladder, the divider and the follower leave, 0.35 mA at least. Its gate is driven by a flipped PMOS
follower of 300/0.5 µm at about 240 µA, with a cascoded sink, so that a rise of the node raises the
follower's current, lifts the shunt's gate and pulls the node back. The OTA of 10 µA a side compares
the 0.6 V divider tap with `vf` and moves the follower's gate, which has 15 pF, so it only removes
the follower's Vsg drift at low frequency. The loop through the two transistors holds the node
under 10 Ω up to 30 MHz at every corner. 74 pF through 5.8 Ω damp its resonance, which with 37 pF and
no resistor peaked at 64 to 78 Ω between 140 and 250 MHz.

A 5 Ω rppd joins the node to `vrefdac`. Without it the impedance starts at 0.1 Ω at 10 kHz and climbs
at about 10 dB a decade, which the model's three real poles cannot follow within 10 %. The resistor
gives the output a flat floor, and its static drop of at most 0.5 mV goes into the DAC's levels. The
model bench, with the impedance fitted at every corner, meets its relock and wander rows with room
(`doc/model.md`). `vvar` is a copy of `vrefdac` through 200 kΩ and 22 pF.

`vth` is the comparator's threshold and carries no current. It has a filter of its own from `ib`, 240 kΩ
and 15 pF, so R_p's current never reaches it. The capacitor takes the StrongARM's kickback, which moved
`vth` by 0.3 mV peak to peak in a 200 ns transient of `bias_bm`, `vref` and `cp_tdc` with the clock
running at tt (a one-off run, not a bench). During the start-up bypass a transmission gate holds `vth`
at `vcm` and a series switch opens the 240 kΩ branch, which leaves `ib`'s current to the filter of `vf`
(`doc/failures/bias-vref-vth-start.md`).

The bias bench (`signoff sim signoff/jurachirp.toml bias`, schematic) gives these figures. The impedance
of `vcm` is the largest over an AC run from 10 kHz to 20 MHz with a test current into `vcm` and the
bench's R_p, C_p and ladder loads, and that of `vrefdac` the same from 10 kHz to 30 MHz into `vrefdac`
with the bench's 10 kΩ ladder load (100 µA). The shift is the largest change of `vcm` with 0.6875 mA sourced or sunk, from a DC
sweep. The quiescent current is that of the whole cell, ladder excluded.

| figure | tt | slow | fast |
|---|---|---|---|
| `vcm` level | 0.618 V | 0.600 V | 0.597 V |
| `vth` level | 0.618 V | 0.602 V | 0.597 V |
| largest output impedance of `vcm`, 10 kHz to 20 MHz | 16.8 Ω | 22.5 Ω | 13.2 Ω |
| frequency of that peak | 16.8 MHz | 11.9 MHz | 20 MHz |
| `vcm` shift at ±0.6875 mA | 0.48 mV | 0.84 mV | 0.30 mV |
| `vrefdac` level | 1.021 V | 0.990 V | 0.991 V |
| largest output impedance of `vrefdac`, 10 kHz to 30 MHz | 11.5 Ω | 15.7 Ω | 10.0 Ω |
| frequency of that peak | 30 MHz | 30 MHz | 30 MHz |
| `vcm` noise at 1 MHz | 19.6 nV/√Hz | 23.9 nV/√Hz | 15.9 nV/√Hz |
| `vrefdac` noise at 1 MHz | 21.1 nV/√Hz | 24.1 nV/√Hz | 19.8 nV/√Hz |
| `vth` noise at 1 MHz | 4.1 nV/√Hz | 3.9 nV/√Hz | 4.3 nV/√Hz |
| `vref` quiescent current | 2.19 mA | 1.86 mA | 2.54 mA |
| `vcm` within 1 % after `en` | 1.75 µs | 2.42 µs | 1.30 µs |
| `vrefdac` within 1 % after `en` | 1.98 µs | 2.48 µs | 1.54 µs |

The impedance of `vrefdac` still rises at 30 MHz, so its peak sits at the top of the band. The
shunt regulator costs 0.28 mA (0.34 mW) more than the old regulator with its bleeder at tt. For
`vcm` the peak is a flat plateau, so its frequency says little. The same deck with its AC run taken to 100 MHz
reads 0.4 to 1.2 Ω at 10 kHz, the plateau from about 5 to 10 MHz on, and a slow fall above 30 MHz as the
37 pF bypass takes over. With the pair the cell draws 1.41 mA (1.69 mW) more at tt than it did with the
single 40 µA follower.

## Division and modulator

The divider is a chain of 2/3 cells, `cml23` first and three `tspc23` after it. Each cell's `out` clocks
the next, and each `modout` feeds the previous cell's `modin`. The last cell's `modin` is tied high. The
division is N = 16 + 8·P3 + 4·P2 + 2·P1 + P0, with P0 on the CML cell, so the chain covers 16 to 31 and the
loop uses 27 to 31. `clk_div` is the `modout` of `cml23`, which is the second cell's end-of-cycle pulse
retimed by the first cell's `out`. It rises once per division cycle, 90 to 260 ps after the tank's rising
zero crossing (fast to slow corner), and stays high for one period of `out`, two or three input cycles
(at least 420 ps). Every cell has taken its bit of P before that edge: P0 and P1 at least 60 ps before it,
P2 about two input cycles and P3 about five before it. The next word's first bit, P3, is taken about
N − 5 input cycles after the edge, 4.7 ns at N = 27 and 4.7 GHz in the slow corner. P may therefore
change at any time from the rising edge of `clk_div` to 4 ns after it. The word written after one edge
sets the length of the period that starts at the next edge. The modulator is clocked by that edge and
changes P just after it.

## Signs

| event | response |
|---|---|
| reference edge ahead of the divider edge | `up` pulse, `vp` and `vprop` rise, oscillator speeds up |
| net up charge on `vint` | `vint` above `vth` at the comparator's edge, `bit` = 1 |
| `bit` = 1 | accumulator steps up by K_I, DAC code rises |
| DAC code, `vfine`, `vprop` rising | frequency rises |
| band code rising | capacitance falls, frequency rises |

## Fine DAC

`dac_r2r` is the integral path's DAC. It is an 8-bit R-2R ladder of rppd units on `vrefdac`, so one
LSB is about 4.0 mV at tt (3.90 mV at slow, 3.85 mV at fast). Every unit is 10 kΩ, 2 µm wide and 77 µm
long. A 2R leg is two units in series, and each leg hangs from a CMOS switch (NMOS 4/0.13 µm to `vss`,
PMOS 14/0.13 µm to `vref`), about 180 Ω either way at tt, behind an inverting predriver. The termination
leg has an always-on NMOS dummy of the same size. The switch would make every leg 2R + R_on against
rungs of R, so every rung is 0.695 µm longer than a unit, about 90 Ω or half a switch
(`doc/failures/dac-switch-resistance.md`). The step at code 128 moves by about 0.01 LSB for every
0.01 µm of rung.

The ladder's output at `node7` sees 10 kΩ. C1 (about 1.17 pF) sits there, and two 1 µm units (20 kΩ)
lead on to C2 (0.5 pF) and the fine varactor at `vfine`. The model bench fits two real poles to a step
from code 64 to 192 into the oscillator's varactor: 3.17 and 9.95 MHz at tt. C1 is 3 % smaller than it
was with 1 µm units, because a 2 µm unit carries about three times the rppd capacitance of a 1 µm one.
With C1 resized, both poles stay within 0.2 % of the old ladder's, at tt in the model bench and at slow
and fast in copies of its step deck.

The units are large because of matching. In the kit's model, an rppd unit's local spread is about
0.29 % at 1 × 38.6 µm and 0.13 % at 2 × 77 µm, and it sets almost all of the spread of the step at code
128 between mismatch samples. The switches add little because R_on is under 1 % of a leg, and the
reference scales every level alike (`doc/failures/dac-mismatch-legs.md`).

The `dac` bench (`benches/dac.sp`) sweeps every code with the ladder on its own `vref` and `bias_bm`
and the fine varactor's leakage on `vfine`. It reads the DNL over codes 16 to 239 against the endpoint
line. The figures below come from `signoff sim signoff/jurachirp.toml dac` on the schematic, without
mismatch at each corner and over the ten fixed-seed mismatch samples at tt.

| figure | tt | slow | fast |
|---|---|---|---|
| `dac_carry128_lsb`, step error at code 128 | +0.063 | −0.063 | +0.118 |
| `dac_dnl_lsb`, worst over codes 16 to 239 | 0.063 | 0.071 | 0.118 |
| `dac_lsb_mv` | 3.991 | 3.901 | 3.848 |
| `dac_dnl_lsb`, worst of ten mismatch samples (row `dac_dnl`, at most 0.5) | 0.292 | – | – |

The step at code 128 still moves with the corner, because R_on moves against the rppd. In lock the
integral DAC only follows the TDC and the requantizer over about ±1.5 codes, and the quantization
cancelling acts on `vp`, so the step shows up as the loop's in-lock wander only where the lock point
sits on a carry (`doc/failures/dac-major-carry-cancel.md`).

## Quantization-cancelling DAC

The MASH 1-1 leaves each divider edge early or late by a known phase e, in oscillator periods, so the
proportional pump puts I_cp·e·T_vco on vp at every reference edge. `cp_cancel` takes that charge off
vp again in the same cycle, where it arises, so that its correction passes the same R_p C_p and
ripple filter as the error. It is a signed current DAC that drives vp for the half reference period
while clk_ref is low, after the pump's pulse. The logic sets its sign and magnitude right after the
rising clk_ref edge. One unit is I_cp / (16 × 28.667), about 1.1 µA at icp = 4, so one unit for the
window is the pump's charge for 1/32 of an oscillator period at N = 28.667, and code 32 is a whole
period. For example, a divider edge half a period late lets the up pump add 58 fC at icp = 4, and the
logic answers with cxs = 1 and code 16, which takes 16 × 3.6 fC off vp.

| port | level | function |
|---|---|---|
| `cxs` | CMOS | 0 sources the current into vp, 1 sinks it |
| `cx5` to `cx0` | CMOS | magnitude, `cx0` one unit, codes 0 to 33 in use |
| `clk` | clk_ref | the window, while low |
| `icp2` to `icp0` | CMOS | the pump's trim, shared with cp_tdc |
| `icp_ref` | cp_tdc's reference diode | mirrored by the cell's own NMOS |
| `vp` | 0.4 to 0.8 V | output, held near V_cm by the loop filter |

The cell is kept to 43 MOS, because the transistor loop runs pay for every PSP instance whether it
switches or not (`doc/failures/cancel-simulation-cost.md`). It has one array of NMOS sink units
and turns their current around in a PMOS fold for the source sign, since a PMOS array would need
its bits inverted: an NMOS switch cannot pass a PMOS unit's current near vp
(`doc/failures/cancel-nmos-switch-headroom.md`).

| group | MOS | what it does |
|---|---|---|
| trimmed leg, PMOS mirror, sink diode | 10 | mirrors icp_ref with four fixed and 4, 2, 1 switched units, as cp_tdc's pump leg does |
| sink units and bit switches | 12 | m = 1 to 32 units of 0.2 µm by 2 µm, each behind an NMOS switch on its bit |
| PMOS fold | 6 | cascoded 1:1 mirror of 0.25 µm devices with 16 units standing in both legs |
| fold cascode bias | 2 | 0.31 to 0.54 V over the corners, held by a capacitor |
| sum switches | 6 | the array to the fold or to the output, the output to vp or to the dump |
| clk inverter | 2 | for the NMOS halves of the transmission gates |
| dump buffer | 5 | holds the dump at vp |

A leg of 1.6 µm NMOS fingers mirrors icp_ref into a PMOS diode at about cp_tdc's current per
square, so the leg's drain follows the pump leg's over the corners and the unit follows the trim
as the pump does, within 1 % from icp = 0 to 7. A long PMOS mirror feeds the sink diode of 58
units, about twice the array's full scale, so that bn settles the kicks of the bits within the
3 ns before the window (`doc/failures/cancel-unit-kick.md`). The units are narrow and long and
run in strong inversion, where 0.3 V more drain voltage raises their current by 5 %.

An off unit's drain floats to vss. Its bit turns it on right after the rising edge, while the
array sits on the fold's diode or on the dump, so the charge of that drain never reaches vp and
the cell needs no latch. For the source sign a PMOS switch joins the array to the fold's diode,
and the fold's output, less the standing current, is the cell's output node. For the sink sign an
NMOS switch joins the array to that node instead. The node goes to vp while clk is low and to the
dump while it is high, through transmission gates that both signs share, so both signs see the
same window (`doc/failures/cancel-sign-window.md`). The dump gate is the wider one, so that the
node sits at about the same voltage on either side of the edges while the buffer carries the
array's current. The buffer has a 100 µA tail for the 50 µA of a full code at icp = 7 and a small
input pair, whose gate capacitance hangs on vp (`doc/failures/cancel-dump-holder.md`).

The fold is short and carries 16 standing units, so that its gate settles within the 3 ns
between a bit change and the window. A slower fold let each cycle's code leak into the next
cycle's charge and raised the loop's wander (`doc/failures/cancel-fold-memory.md`).

The cell draws 210 µA at tt (194 µA at slow, 230 µA at fast). The cell before this one had 112
MOS, with a cascoded source and sink and a steering pair for each in every unit slice.

The cancel bench (`benches/cancel.sp`) feeds cp_tdc's reference diode 50 µA, drives clk as a 150 MHz
square with 50 ps edges through 100 Ω and the bits through 1 kΩ, changing 0.2 ns after each rising
edge, and holds vp with a source at 0.6 V. A current-controlled integrator in the deck takes the charge
into that source for each cycle, from 1.5 ns after a rising edge to 1.5 ns after the next. One run
steps codes 0 to 32 as a source at icp = 4, and eight more take codes 32 and 0 at both signs at
icp = 4 and 7 and at vp = 0.45 and 0.75 V. I_cp is the mean of cp_tdc's up and down currents from DC states
in the same deck at the same trim. `cancel_post` computes the figures below from the tables that the
deck writes, and the row `cancel_match` holds the gain error within 5 %. The figures come from
`signoff sim signoff/jurachirp.toml cancel --corner C` at each corner, on the schematic.

| figure | tt | slow | fast |
|---|---|---|---|
| `cancel_lsb_fc`, charge a unit a cycle at icp = 4, both signs averaged | 3.59 | 3.38 | 3.91 |
| `cancel_gain_error_pct`, code 32 against I_cp T_ref / 28.667, worst of icp = 4 and 7 and both signs | 3.08 | 4.02 | 4.31 |
| `cancel_dnl_lsb`, worst step error of codes 0 to 32 as a source | 0.038 | 0.045 | 0.044 |
| `cancel_zero_fc`, largest charge a cycle at code 0, vp from 0.45 to 0.75 V | 3.97 | 7.55 | 5.13 |
| `cancel_vp_pct`, change of code 32 at vp = 0.45 and 0.75 V | 5.74 | 5.11 | 4.28 |

The worst gain errors are the source sign at icp = 4, −2.5 % at tt, −4.0 % at slow and +4.3 % at
fast. The sink stays within −1.0 and +1.9 %. The source tilts by about 8 % from slow to fast, more
than the sink, because the array's drain sits 0.1 to 0.3 V higher on the fold's diode than on vp,
the units' output conductance follows the corner, and the short fold's own ratio moves with it.
Code 0 reads −0.3 to 2.5 fC in steady state at vp = 0.6 V. The larger figures are code 0 right
after code 32 as a sink, up to 7.6 fC at slow, since the dump buffer has not fully settled from
carrying the full code when the next window opens. The loop sees this as a few percent of a
cycle's charge arriving one cycle late, far inside R_p C_p.

The model bench fits the charge a unit a cycle of each sign at icp = 4 with vp at V_cm
(`benches/fit_cancel.sp`, codes 32 and 0 as a source and then as a sink) and writes them to the
model's parameters as `cancel_source` and `cancel_sink`, for the model's proportional node. At tt
they read 3.57 and 3.67 fC, and code 0 0.17 fC (`signoff sim signoff/jurachirp.toml model
--corner tt`, schematic), and the model's rows on them are met at tt, `lock_wander_model` with
33.2 kHz.

## Loop numbers at tt

| quantity | value |
|---|---|
| reference | 150 MHz |
| N | 28.000 to 29.333; 28.6667 at 4.30 GHz |
| I_cp | 0.5 mA × (4 + icp)/8, so the nominal code 4 gives 0.5 mA |
| TDC pump | 100 µA, not trimmed by icp |
| Q_fb | 16 fC, so the TDC's full scale is 160 ps |
| R_p, C_p | 2.5 kΩ rppd, 16 pF cap_cmim |
| V_cm, V_th | 0.6 V |
| K_prop | about 190 MHz/V at V_cm |
| K_fine | 300 to 370 MHz/V as a line over codes 16 to 239; the local slope runs from about 65 to 525 MHz/V along the varactor's C-V curve |
| fine range | at least 200 MHz over DAC codes 16 to 239, every band |
| band step | 20 to 35 MHz |
| pushing | at most 30 MHz/V of `vreg` |
| K_I | m·2^(g−10) DAC LSB a bit, set for a zero at f_c/8 from the K_fine and K_prop measured at the operating point, about 35 to 50 kHz a bit |

Every transient that runs the oscillator uses trap with a maximum step of 4.6 ps (50 steps a cycle).
The oscillator bench and the loop share that step, so that the trap's small frequency offset is the
same in both.
