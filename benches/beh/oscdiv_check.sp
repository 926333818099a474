beh_oscdiv edge times against the exact phase count
.include beh_params.spice
.include beh_oscdiv.spice

.param pstart=12
* the exact count below assumes osc_kfine2 = 0
.csparam fbase={osc_f0 + osc_band_step*(8 - osc_band0)} kfine={osc_kfine} delay={div_delay}

vdd vdd 0 {vdd}
vreg vreg 0 1.0
vvar vvar 0 1.0
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vprop vprop 0 {osc_vprop0}
* 2 MHz sine of 50 mV on vfine, 18 MHz peak deviation
vfine vfine 0 sin({osc_vfine0} 0.05 2e6 0 0 0)

* P = 12 or 13, p0 toggled by every divider edge as a modulator would do it
vp3 p3x 0 {vdd}
vp2 p2x 0 {vdd}
vp1 p1x 0 0
rp3 p3x p3 1k
rp2 p2x p2 1k
rp1 p1x p1 1k
abridge_div [clk_div] [dclk] bridge_in
apull one high
atoggle one dclk null null dtoggle null toggle
abridge_p0 [dtoggle] [p0x] bridge_out
rp0 p0x p0 1k
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model high d_pullup
.model toggle d_tff(clk_delay=150p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

xosc tank_p tank_n 0 band3 band2 band1 band0 vfine vprop vvar ib en p3 p2 p1 p0 clk_div vreg vdd
+ ib_cml beh_oscdiv div_p_start={pstart}
cclk_div clk_div 0 20f
ven en 0 {vdd}

.control
tran 100p 2u
* meas keeps 7 digits, so edge times are summed from measured periods; its own lines are
* dropped so that only the figure reads as name = value
let f0 = fbase
let kf = kfine
let wm = 2*pi*2e6
let a = kf*0.05/wm
meas tran t0 when v(xosc.clk_div_drive)=0.6 rise=1 > /dev/null
let tedge = t0 - 25p - delay
let th0 = f0*tedge - a*(cos(wm*tedge) - 1)
let count = 0
let worst = 0
let k = 2
while k < 290
  let kprev = k - 1
  meas tran pk find v(p0) at=$&tedge > /dev/null
  meas tran period trig v(xosc.clk_div_drive) val=0.6 rise=$&kprev targ v(xosc.clk_div_drive) val=0.6 rise=$&k > /dev/null
  let count = count + 28 + (pk gt 0.6)
  let tedge = tedge + period
  let th = f0*tedge - a*(cos(wm*tedge) - 1)
  let err = (th - th0 - count)/f0*1e12
  if abs(err) gt worst
    let worst = abs(err)
  end
  let k = k + 1
end
echo "oscdiv_edge_error_ps = $&worst"
.endc
.end
