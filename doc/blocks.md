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
| `vref` | `vdd vss en ib vrefdac vcm vvar` | quiet references: `vrefdac` 1.0 V for the DAC ladder, `vcm` 0.6 V for the proportional path and the comparator, `vvar` 1.0 V gate bias of both varactors (no DC load) |
| `vco` | `tank_p tank_n vss band3 band2 band1 band0 vfine vprop vvar ib en` | NMOS cross-coupled pair and tail; the coil and its centre tap at `vreg` are outside |
| `outbuf` | `in_p in_n out_p out_n vdd vss ib` | CML pair into 100 Ω differential |
| `cml23` | `in_p in_n modin p out modout vreg vdd vss ib` | first 2/3 cell, CML at `vreg`, CMOS `modin`, `p`, `out`, `modout` |
| `tspc23` | `clk modin p out modout vdd vss` | 2/3 cells 2 to 4 |
| `refbuf` | `ref_in clk_ref vdd vss` | 150 MHz sine in, CMOS clock out |
| `pfd` | `ref div up upb dn dnb vdd vss` | tristate NAND PFD, reset delay at least 150 ps |
| `cp_tdc` | `up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk bit vcm vdd vss` | proportional pump into `vp`, TDC pump into `vint`, comparator clocked by `clk`, one-bit feedback |
| `prop_rc` | `vp vcm vprop vss` | R_p from `vp` to `vcm`, C_p at `vp`, second RC to `vprop` |
| `dac_r2r` | `d7 d6 d5 d4 d3 d2 d1 d0 vref vfine vdd vss` | 8-bit R-2R, two-pole RC at the output |

The coil is `models/coil_pi.spice`, `coil_pi p n ct vss`: 1.5 nH differential, Q = 10 at 4.3 GHz, with its
shunt capacitances. It is outside the IP.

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
| net up charge on `vint` | `vint` above `vcm` at the comparator's edge, `bit` = 1 |
| `bit` = 1 | accumulator steps up by K_I, DAC code rises |
| DAC code, `vfine`, `vprop` rising | frequency rises |
| band code rising | capacitance falls, frequency rises |

## Loop numbers at tt

| quantity | value |
|---|---|
| reference | 150 MHz |
| N | 28.000 to 29.333; 28.6667 at 4.30 GHz |
| I_cp | 0.5 mA × (4 + icp)/8, so the nominal code 4 gives 0.5 mA |
| TDC pump | 100 µA, not trimmed by icp |
| Q_fb | 16 fC, so the TDC's full scale is 160 ps |
| R_p, C_p | 2.5 kΩ rppd, 16 pF cap_cmim |
| V_cm | 0.6 V |
| K_prop | about 190 MHz/V at V_cm |
| K_fine | 300 to 370 MHz/V as a line over codes 16 to 239; the local slope runs from about 65 to 525 MHz/V along the varactor's C-V curve |
| fine range | at least 200 MHz over DAC codes 16 to 239, every band |
| band step | 20 to 35 MHz |
| pushing | at most 30 MHz/V of `vreg` |
| K_I | m·2^(g−10) DAC LSB a bit, set for a zero at f_c/8 from the K_fine and K_prop measured at the operating point, about 35 to 50 kHz a bit |

Every transient that runs the oscillator uses trap with a maximum step of 4.6 ps (50 steps a cycle).
The oscillator bench and the loop share that step, so that the trap's small frequency offset is the
same in both.
