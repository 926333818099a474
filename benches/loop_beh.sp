jurachirp behavioural loop: 30 ps reference phase step, then a 5 MHz word step with feed-forward
.include beh/beh_params.spice
.include beh/jc_pll_beh.spice

* presets; the same values go to the logic's sim_args below
.param word_start=1878699 word_next=1880884 code_start=131072 band_start=8 icp_start=4
.param word_cycle=181
.param p_start={floor(word_start/65536)-16}
.param tphase=200n phase_step=30p vcm_start=0.6
* divider edges ahead of the reference by the mean quantization phase of the modulator's first
* cycles (168 ps for a fraction of 2/3 from cleared accumulators, found by a first run)
.param div_lead_start=168p

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* reference, 150 MHz sine of 0.3 V through 50 ohm, delayed by phase_step from tphase on
* It starts at its minimum, with an offset that decays in 0.3 ns, so that the operating point sees
* 0 V and an AC-coupled receiver starts at its mean.
bref refx 0 v={-0.3*cos(2*pi*150e6*(time - phase_step*(0.5+0.5*tanh((time-tphase)/1n))))
+ + 0.3*exp(-time/0.3n)}
rref refx ref_in 50

* The first divider edge is placed on the first reference edge (T/4 plus the receiver's 36 ps
* offset and 15 ps delay) less the divider delay, the output bridge and the lead above.
xpll vdd 0 en ref_in clk_ref clk_div bit band3 band2 band1 band0 icp2 icp1 icp0
+ d7 d6 d5 d4 d3 d2 d1 d0 p3 p2 p1 p0 tank_p tank_n vreg out_p out_n jc_pll
+ div_p_start={p_start}
+ div_phase0={360*(0.5 - (1.6667n + 51p - div_delay - 30p + div_lead_start)*osc_f0/(16 + p_start))}
rload out_p out_n 100

* logic
abridge_in [clk_ref clk_div bit] [dclk_ref dclk_div dbit] logic_in
* The behavioural loop has no cancel DAC, so the cancel code goes to no pin.
alogic [dclk_ref dclk_div dbit] [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dp3 dp2 dp1 dp0
+ dband3 dband2 dband1 dband0 dicp2 dicp1 dicp0 dword_new dcxs dcx5 dcx4 dcx3 dcx2 dcx1 dcx0] logic
abridge_out [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dp3 dp2 dp1 dp0 dband3 dband2 dband1 dband0
+ dicp2 dicp1 dicp0 dword_new] [d7x d6x d5x d4x d3x d2x d1x d0x p3x p2x p1x p0x band3x band2x band1x
+ band0x icp2x icp1x icp0x word_new] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* +knom is 115 MHz in 8.8 codes at osc_kfine and a 3.904 mV code (1 V reference): 82.18 codes
.model logic d_cosim simulation="ivlng" delay=150p sim_args=["jc_logic_cosim" "+word=1878699"
+ "+code=131072" "+band=8" "+icp=4" "+m=7" "+g=2" "+jump_cycle=181" "+jump_step=3658"
+ "+word_cycle=181" "+word_next=1880884" "+knom=21039"]

* The logic's outputs are ZERO in the operating point and reach their presets only after the
* co-simulation's delay. Until then each pin is held at its preset by a max() with a release
* signal, so the analog blocks start from the presets without a glitch.
vrelease release 0 pwl(0 1 300p 1 350p 0)
.param bit_d0={floor(code_start/1024)-2*floor(code_start/2048)}
+ bit_d1={floor(code_start/2048)-2*floor(code_start/4096)}
+ bit_d2={floor(code_start/4096)-2*floor(code_start/8192)}
+ bit_d3={floor(code_start/8192)-2*floor(code_start/16384)}
+ bit_d4={floor(code_start/16384)-2*floor(code_start/32768)}
+ bit_d5={floor(code_start/32768)-2*floor(code_start/65536)}
+ bit_d6={floor(code_start/65536)-2*floor(code_start/131072)}
+ bit_d7={floor(code_start/131072)-2*floor(code_start/262144)}
.param bit_band0={floor(band_start/1)-2*floor(band_start/2)}
+ bit_band1={floor(band_start/2)-2*floor(band_start/4)}
+ bit_band2={floor(band_start/4)-2*floor(band_start/8)}
+ bit_band3={floor(band_start/8)-2*floor(band_start/16)}
.param bit_icp0={floor(icp_start/1)-2*floor(icp_start/2)}
+ bit_icp1={floor(icp_start/2)-2*floor(icp_start/4)}
+ bit_icp2={floor(icp_start/4)-2*floor(icp_start/8)}
.param bit_p0={floor(p_start/1)-2*floor(p_start/2)}
+ bit_p1={floor(p_start/2)-2*floor(p_start/4)}
+ bit_p2={floor(p_start/4)-2*floor(p_start/8)}
+ bit_p3={floor(p_start/8)-2*floor(p_start/16)}
bhold_d7 d7y 0 v={max(v(d7x), vdd*bit_d7*v(release))}
bhold_d6 d6y 0 v={max(v(d6x), vdd*bit_d6*v(release))}
bhold_d5 d5y 0 v={max(v(d5x), vdd*bit_d5*v(release))}
bhold_d4 d4y 0 v={max(v(d4x), vdd*bit_d4*v(release))}
bhold_d3 d3y 0 v={max(v(d3x), vdd*bit_d3*v(release))}
bhold_d2 d2y 0 v={max(v(d2x), vdd*bit_d2*v(release))}
bhold_d1 d1y 0 v={max(v(d1x), vdd*bit_d1*v(release))}
bhold_d0 d0y 0 v={max(v(d0x), vdd*bit_d0*v(release))}
bhold_p3 p3y 0 v={max(v(p3x), vdd*bit_p3*v(release))}
bhold_p2 p2y 0 v={max(v(p2x), vdd*bit_p2*v(release))}
bhold_p1 p1y 0 v={max(v(p1x), vdd*bit_p1*v(release))}
bhold_p0 p0y 0 v={max(v(p0x), vdd*bit_p0*v(release))}
bhold_band3 band3y 0 v={max(v(band3x), vdd*bit_band3*v(release))}
bhold_band2 band2y 0 v={max(v(band2x), vdd*bit_band2*v(release))}
bhold_band1 band1y 0 v={max(v(band1x), vdd*bit_band1*v(release))}
bhold_band0 band0y 0 v={max(v(band0x), vdd*bit_band0*v(release))}
bhold_icp2 icp2y 0 v={max(v(icp2x), vdd*bit_icp2*v(release))}
bhold_icp1 icp1y 0 v={max(v(icp1x), vdd*bit_icp1*v(release))}
bhold_icp0 icp0y 0 v={max(v(icp0x), vdd*bit_icp0*v(release))}

* The integrator has no DC level of its own, so it starts at vcm.
.ic v(xpll.vint)={vcm_start}

* standard-cell output resistance
rd7 d7y d7 1k
rd6 d6y d6 1k
rd5 d5y d5 1k
rd4 d4y d4 1k
rd3 d3y d3 1k
rd2 d2y d2 1k
rd1 d1y d1 1k
rd0 d0y d0 1k
rp3 p3y p3 1k
rp2 p2y p2 1k
rp1 p1y p1 1k
rp0 p0y p0 1k
rband3 band3y band3 1k
rband2 band2y band2 1k
rband1 band1y band1 1k
rband0 band0y band0 1k
ricp2 icp2y icp2 1k
ricp1 icp1y icp1 1k
ricp0 icp0y icp0 1k

.csparam f_target={word_next/65536*0.15}
* the jump is raised on the reference edge before the word step
.csparam t_jump={1.695n + (word_cycle - 2)/150e6}

.control
save clk_ref clk_div bit p3 p2 p1 p0 v(xpll.vp) v(xpll.vint) v(xpll.vfine) v(xpll.vprop)
+ v(xpll.xosc.fosc)
tran 100p 2.4u
write loop_beh.raw

* oscillator frequency error in kHz on a uniform 100 ps grid
let fdev = (v(xpll.xosc.fosc) - f_target)*1e6
linearize fdev
let n = length(fdev)
let ferr = mean(fdev[n-10001,n-1])

* relock: end of the last 100 ns window after the jump whose mean is 100 kHz or more off;
* beh_relocked is 0 unless at least 300 ns of the run follow it
let w = 1000
let top = n-1-w
let sum = avg(fdev)*(vector(n)+1)
let slide = (sum[w,n-1] - sum[0,top])/w
let index = vector(length(slide))
let late = index gt (t_jump/100p - w)
let last = vecmax((abs(slide) ge 100)*late*index)
let relock = ((last + w + 1)*100p - t_jump)*1e6
let relocked = last lt length(slide) - 3001
echo "beh_freq_error_khz = $&ferr"
echo "beh_relock_us = $&relock"
echo "beh_relocked = $&relocked"
.endc
.end
