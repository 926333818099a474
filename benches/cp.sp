pump and TDC testbench: PFD, cp_tdc and prop_rc against the phase offset of clk_div
.include ../circuits/pfd.spice
.include ../circuits/prop_rc.spice
.include cp_fixture.spice

.param period=6.6667n tdiv=1n imean=0
.options reltol=1e-3 chgtol=1e-16

.if (dcmode == 0)

* clocks, 50 ps edges through 1 kohm, div pulse 400 ps wide at half swing
Vref refx vss pulse(0 {vdd} 1n 50p 50p 3.2833n {period})
Rref refx clk_ref 1k
Vdiv divx vss pulse(0 {vdd} {tdiv} 50p 50p 350p {period})
Rdiv divx clk_div 1k

Ren vdd en_pump 1k
Xpfd clk_ref clk_div en_pump up upb dn dnb vdd vss pfd
Xrc vp vcm vprop vss prop_rc

* proportional varactor and wiring as in the loop top
Cvar vprop vss 150f
Cw_clk_ref clk_ref vss 30f
Cw_clk_div clk_div vss 20f
Cw_up up vss 4f
Cw_upb upb vss 4f
Cw_dn dn vss 4f
Cw_dnb dnb vss 4f
Cw_vp vp vss 10f
Cw_vprop vprop vss 16f
* bit runs to the logic's input bridge
Cw_bit bit vss 25f

* start near the settled state: vint at vcm, vp and vcm offset by the expected mean current
.ic v(vint)=0.6 v(vcm)={0.6 + 1k*imean} v(vp)={0.6 + 3.5k*imean} v(vprop)={0.6 + 3.5k*imean}

.endif

.control
* sweep results live in the constant plot
setplot const
let vsweep = 0*vector(17)
let iupsweep = 0*vector(17)
let idnsweep = 0*vector(17)

* proportional pump against its output voltage, one pump on at a time
alterparam upstate = 1
reset
dc Vvp 0.2 1.0 0.05
let idx = 0
while idx lt 17
  let iupsweep[idx] = i(Vvp)[idx]
  let vsweep[idx] = v(vp)[idx]
  let idx = idx + 1
end
alterparam upstate = 0
alterparam dnstate = 1
reset
dc Vvp 0.2 1.0 0.05
let idx = 0
while idx lt 17
  let idnsweep[idx] = -i(Vvp)[idx]
  let idx = idx + 1
end
setplot const

* compliance, output range where each current stays within 5 % of its value at 0.6 V
let vp_low = 1
let vp_high = 0
let idx = 0
while idx lt 17
  let okup = abs(iupsweep[idx]/iupsweep[8] - 1) lt 0.05
  let okdn = abs(idnsweep[idx]/idnsweep[8] - 1) lt 0.05
  if okup & okdn
    if vsweep[idx] lt vp_low
      let vp_low = vsweep[idx]
    end
    if vsweep[idx] gt vp_high
      let vp_high = vsweep[idx]
    end
  end
  let idx = idx + 1
end

* phase offset sweep; the two saturated points need a shorter window
alterparam dcmode = 0
let period = 6.6667e-9
let settle = 8
let qfb = 16e-15
let cint = 1e-12

compose offset values (-200e-12) (-100e-12) (-30e-12) 0 30e-12 100e-12 200e-12
compose window values 16 64 64 64 64 64 16
let count = length(offset)
let vpmean = 0*vector(count)
let density = 0*vector(count)
* at zero offset: cp_tdc current, pulse widths, ones, toggles, comparator delay, PFD current
let zero = 0*vector(7)
let kdx = 0
while kdx lt count
  let cycles = window[kdx]
  let tstart = 1.025e-9 + settle*period + 2.5e-9
  let tstop = tstart + cycles*period
  let tend = tstop + 0.2e-9
  let tdiv_now = 1e-9 + offset[kdx]
  let imean_now = 0.5e-3*offset[kdx]/period
  alterparam tdiv = $&tdiv_now
  alterparam imean = $&imean_now
  reset
  save v(vp) v(vcm) v(vint) v(bit) v(up) v(dn) v(vdd) i(vdd_cp) i(Vdd)
  tran 50p $&tend 0 250p
  let vh = 0.5*v(vdd)[0]
  let vpd = v(vp) - v(vcm)
  meas tran vpm avg vpd from=$&tstart to=$&tstop > /dev/null
  meas tran bitm avg v(bit) from=$&tstart to=$&tstop > /dev/null
  meas tran vint1 find v(vint) at=$&tstart > /dev/null
  meas tran vint2 find v(vint) at=$&tstop > /dev/null
  let vpmean[kdx] = vpm
  * bit density, corrected by the integrator's own change over the window
  let density[kdx] = bitm/(2*vh) + cint*(vint2 - vint1)/(2*qfb*cycles)

  if offset[kdx] = 0
    meas tran icp avg i(vdd_cp) from=$&tstart to=$&tstop > /dev/null
    meas tran ipfd avg i(Vdd) from=$&tstart to=$&tstop > /dev/null
    meas tran upw trig v(up) val=$&vh td=$&tstart rise=1 targ v(up) val=$&vh td=$&tstart fall=1 > /dev/null
    meas tran dnw trig v(dn) val=$&vh td=$&tstart rise=1 targ v(dn) val=$&vh td=$&tstart fall=1 > /dev/null
    let zero[0] = -icp
    * Vdd also carries the 50 uA bias source
    let zero[6] = -ipfd - 50e-6
    let zero[1] = upw
    let zero[2] = dnw

    * sample the bit just after each rising clk_ref, as the logic does
    let last = -1
    let tflip = 0
    let jdx = 0
    while jdx lt cycles
      let ts = 1.025e-9 + (settle + 1 + jdx)*period + 0.1e-9
      meas tran bs find v(bit) at=$&ts > /dev/null
      let bitnow = bs gt vh
      let zero[3] = zero[3] + bitnow
      if last ge 0
        if bitnow ne last
          let zero[4] = zero[4] + 1
          if tflip = 0
            let tflip = ts - 0.1e-9 - 0.5*period
          end
        end
      end
      let last = bitnow
      let jdx = jdx + 1
    end

    * comparator delay, clk_ref falling to the bit's edge, on the first cycle that flips it
    meas tran bitcross when v(bit)=$&vh td=$&tflip cross=1 > /dev/null
    let zero[5] = bitcross - tflip
  end
  let kdx = kdx + 1
end
setplot const

* R_p I_cp and the TDC's full scale from the slopes over -100..+100 ps
let sx = 0
let sy = 0
let sd = 0
let sxx = 0
let sxy = 0
let sxd = 0
let npts = 0
let kdx = 1
while kdx lt count - 1
  let sx = sx + offset[kdx]
  let sy = sy + vpmean[kdx]
  let sd = sd + density[kdx]
  let sxx = sxx + offset[kdx]*offset[kdx]
  let sxy = sxy + offset[kdx]*vpmean[kdx]
  let sxd = sxd + offset[kdx]*density[kdx]
  let npts = npts + 1
  let kdx = kdx + 1
end
let slope_vp = (npts*sxy - sx*sy)/(npts*sxx - sx*sx)
let slope_d = (npts*sxd - sx*sd)/(npts*sxx - sx*sx)
let rp_icp_v = slope_vp*period
let tdc_fs_ps = 1e12*0.5/slope_d
* offset where the proportional path's mean current is zero
let static_offset_ps = -1e12*(sy - slope_vp*sx)/(npts*slope_vp)

* signs: reference ahead raises vp and the bit density
let sign_ok = 1
let kdx = 1
while kdx lt count
  if vpmean[kdx] le vpmean[kdx - 1]
    let sign_ok = 0
  end
  if density[kdx] lt density[kdx - 1]
    let sign_ok = 0
  end
  let kdx = kdx + 1
end

let i_cp_tdc_ma = 1e3*zero[0]
let i_pfd_ma = 1e3*zero[6]
let up_pulse_ps = 1e12*zero[1]
let dn_pulse_ps = 1e12*zero[2]
let bit_density_0 = zero[3]/window[3]
let bit_toggle_0 = zero[4]/(window[3] - 1)
let cmp_delay_ps = 1e12*zero[5]
let cmp_margin_ps = 1e12*(0.5*period - zero[5])
let density_m200 = density[0]
let density_p200 = density[6]
let offset_ps = 1e12*offset
let vp_mv = 1e3*vpmean
print offset_ps vp_mv density

echo rp_icp_v = $&rp_icp_v
echo tdc_fs_ps = $&tdc_fs_ps
echo vp_low_v = $&vp_low
echo vp_high_v = $&vp_high
echo i_cp_tdc_ma = $&i_cp_tdc_ma
echo i_pfd_ma = $&i_pfd_ma
echo static_offset_ps = $&static_offset_ps
echo bit_density_0 = $&bit_density_0
echo bit_toggle_0 = $&bit_toggle_0
echo density_m200 = $&density_m200
echo density_p200 = $&density_p200
echo up_pulse_ps = $&up_pulse_ps
echo dn_pulse_ps = $&dn_pulse_ps
echo cmp_delay_ps = $&cmp_delay_ps
echo cmp_margin_ps = $&cmp_margin_ps
echo sign_ok = $&sign_ok
.endc
.end
