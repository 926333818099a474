fine DAC testbench
.include ../circuits/dac_r2r.spice

* supplies, vrefdac through 5 ohm of output impedance
Vss vss 0 0
Vdd vdd vss {vdd}
Vref vrefsrc vss 1.0
Rref vrefsrc vref 5

* data bits, DC levels from the code
Vcode code vss dc 127 ac 1
Bb0 a0 vss v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
Bb1 a1 vss v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
Bb2 a2 vss v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
Bb3 a3 vss v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
Bb4 a4 vss v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
Bb5 a5 vss v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
Bb6 a6 vss v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
Bb7 a7 vss v={vdd}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))

* steps, 127 to 128 at 10 ns and 128 to 129 at 310 ns
* d7 lags the other bits by 100 ps, a pessimistic skew of the logic's outputs.
Vs0 a0 s0 pwl(0 0 10n 0 10.05n {vdd} 310n {vdd} 310.05n 0)
Vs1 a1 s1 pwl(0 0 10n 0 10.05n {vdd})
Vs2 a2 s2 pwl(0 0 10n 0 10.05n {vdd})
Vs3 a3 s3 pwl(0 0 10n 0 10.05n {vdd})
Vs4 a4 s4 pwl(0 0 10n 0 10.05n {vdd})
Vs5 a5 s5 pwl(0 0 10n 0 10.05n {vdd})
Vs6 a6 s6 pwl(0 0 10n 0 10.05n {vdd})
Vs7 a7 s7 pwl(0 0 10.1n 0 10.15n {-vdd})

* logic output resistance
R0 s0 d0 1k
R1 s1 d1 1k
R2 s2 d2 1k
R3 s3 d3 1k
R4 s4 d4 1k
R5 s5 d5 1k
R6 s6 d6 1k
R7 s7 d7 1k

Xdac d7 d6 d5 d4 d3 d2 d1 d0 vref vfine vdd vss dac_r2r

* fine varactor node
Cload vfine vss 0.2p

.control
* linearity over codes 16 to 239, endpoint fit
dc vcode 0 255 1
let vf = v(vfine)
let lsb = (vf[239] - vf[16]) / 223
let codes = vector(224) + 16
let inl = (vf[16,239] - vf[16]) / lsb - (codes - 16)
let dnl = (vf[17,239] - vf[16,238]) / lsb - 1
let dac_dnl_lsb = vecmax(abs(dnl))
let dac_inl_lsb = vecmax(abs(inl))
let dac_iref_ma = vecmax(abs(i(vref))) * 1000
print dac_dnl_lsb dac_inl_lsb dac_iref_ma
set lsbvolt = "$&lsb"

* output noise at code 127
noise v(vfine) vcode lin 1 1meg 1meg
let dac_noise_nv = onoise_spectrum * 1e9
print dac_noise_nv

* 1-LSB settling and the glitch at 127 to 128
tran 20p 600n 0 50p
linearize v(vfine)
let vout = v(vfine)
let v127 = vout[495]
let v128 = vout[15000]
let v129 = vout[30000]
let rising = vout[15500,30000]
let n10 = mean(rising lt v128 + 0.1 * (v129 - v128)) * length(rising)
let n90 = mean(rising lt v128 + 0.9 * (v129 - v128)) * length(rising)
let dac_settle_ns = (n90 - n10) * 0.02
print dac_settle_ns
let jump = vout[500,15000]
let over = vecmax(jump) - v128
let under = v127 - vecmin(jump)
let dac_glitch_lsb = ((over gt under) * over + (over le under) * under) / $lsbvolt
print dac_glitch_lsb
.endc
.end
