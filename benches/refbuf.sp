reference buffer testbench
.include ../circuits/refbuf.spice

Vss vss 0 0
Vdd vdd vss {vdd}

* off-chip source, pad and ESD
Vsig sig vss sin(0 0.3 150meg)
Rsrc sig ref_in 50
Cpad ref_in vss 0.1p

Xbuf ref_in clk_ref vdd vss refbuf

* PFD, comparator clock and logic with wiring
Cload clk_ref vss 40f

.control
tran 0.5p 60n 0 2p
linearize v(ref_in) v(clk_ref) v(vdd) i(vdd)
let period = 1 / 150e6
let supply = v(vdd)[0]

* duty cycle and supply current over the last three periods
let window = (time ge 40n) and (time lt 60n)
let refbuf_duty_pct = 100 * mean((v(clk_ref) gt supply / 2) * window) / mean(window)
let refbuf_i_ma = -1000 * mean(i(vdd) * window) / mean(window)

* eighth rising edge, crossing times from sample counts
* The window spans the rising quarter-periods of the sine on each side, so both signals
* rise monotonically through it and a count of samples below a level gives its crossing.
let edge = (time ge 7.75 * period) and (time lt 8.25 * period)
let n0 = mean((v(ref_in) lt 0) * edge) * length(edge)
let n10 = mean((v(clk_ref) lt 0.1 * supply) * edge) * length(edge)
let n50 = mean((v(clk_ref) lt 0.5 * supply) * edge) * length(edge)
let n90 = mean((v(clk_ref) lt 0.9 * supply) * edge) * length(edge)
let refbuf_rise_ps = (n90 - n10) * 0.5
let refbuf_delay_ps = (n50 - n0) * 0.5
print refbuf_duty_pct refbuf_rise_ps refbuf_delay_ps refbuf_i_ma
.endc
.end
