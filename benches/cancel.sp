jurachirp cancel bench: cp_cancel's charge a cycle into vp against cp_tdc's pump current
.include ../circuits/cp_tdc.spice
* cp_cancel comes from the cell library that signoff supplies. The deck does not include its file,
* because signoff would keep the deck's copy of the bit slice beside its own.

* icp is the trim code, sign the cxs level, vhold the voltage at the cell's vp, and ramp picks the
* code sequence: 0 to 32, one code a cycle, or 32 and 0
.param per=6.66667n t0=1n tbit=0.2n icp=4 sign=0 vhold=0.6 ramp=1 pumpstate=0
.options chgtol=1e-15

Vss vss 0 0
Vdd vdd vss {vdd}
* own supply for cp_cancel, so its current can be read
Vdd_cc vdd_cc vss {vdd}

* trim bits from logic levels, shared by the pump and the cell as in jc_core
Vicp2 icp2x vss {vdd*floor(icp/4)}
Vicp1 icp1x vss {vdd*(floor(icp/2) - 2*floor(icp/4))}
Vicp0 icp0x vss {vdd*(icp - 2*floor(icp/2))}
Ricp2 icp2x icp2 1k
Ricp1 icp1x icp1 1k
Ricp0 icp0x icp0 1k

* pump reference current into cp_tdc's diode for the pump currents, and into a copy of that diode
* alone for the transients, where the rest of cp_tdc idles and would take 40 % of the run time
Iref vdd icp_ref 50u
.if (pumpstate >= 0)
Vup upx vss {pumpstate == 1 ? vdd : 0}
Vupb upbx vss {pumpstate == 1 ? 0 : vdd}
Vdn dnx vss {pumpstate == 2 ? vdd : 0}
Vdnb dnbx vss {pumpstate == 2 ? 0 : vdd}
Rup upx up 1k
Rupb upbx upb 1k
Rdn dnx dn 1k
Rdnb dnbx dnb 1k
Vcm vcm vss 0.6
Vvpp vpp vss 0.6
Vvint vint vss 0.6
* the comparator is held in reset, and both pump outputs at 0.6 V
Xcp up upb dn dnb icp2 icp1 icp0 icp_ref vpp vint vdd bit vcm vdd vss cp_tdc
.else
XMref icp_ref icp_ref vss vss sg13_lv_nmos w=16u l=2u ng=4
.endif

* clk_ref, 150 MHz with 50 ps edges through 100 ohm. Cycle m runs from t0 + m per, and clk is high
* before t0, at the operating point, where the cell is in its steady state at code 0.
Vclk clkx vss pulse({vdd} 0 {t0 + per/2} 50p 50p {per/2 - 50p} {per})
Rclk clkx clk 100

* magnitude bits through 1 kohm, changing tbit after a rising edge. As a ramp they count up from
* code 0 in cycle 0 to 32 in cycle 32; otherwise cx5 alone gives 32 and 0 in cycles 0 and 1.
Vb0 b0x vss pulse(0 {ramp*vdd} {t0 + tbit + per} 50p 50p {per - 50p} {2*per})
Vb1 b1x vss pulse(0 {ramp*vdd} {t0 + tbit + 2*per} 50p 50p {2*per - 50p} {4*per})
Vb2 b2x vss pulse(0 {ramp*vdd} {t0 + tbit + 4*per} 50p 50p {4*per - 50p} {8*per})
Vb3 b3x vss pulse(0 {ramp*vdd} {t0 + tbit + 8*per} 50p 50p {8*per - 50p} {16*per})
Vb4 b4x vss pulse(0 {ramp*vdd} {t0 + tbit + 16*per} 50p 50p {16*per - 50p} {32*per})
Vb5 b5x vss pulse(0 {vdd} {ramp > 0.5 ? t0 + tbit + 32*per : t0 + tbit} 50p 50p
+ {ramp > 0.5 ? 32*per - 50p : per - 50p} {ramp > 0.5 ? 64*per : 2*per})
Vs sx vss {sign*vdd}
Rb0 b0x cx0 1k
Rb1 b1x cx1 1k
Rb2 b2x cx2 1k
Rb3 b3x cx3 1k
Rb4 b4x cx4 1k
Rb5 b5x cx5 1k
Rs sx cxs 1k

Xcc cxs cx5 cx4 cx3 cx2 cx1 cx0 clk icp2 icp1 icp0 icp_ref vp vdd_cc vss cp_cancel
Vvp vp vss {vhold}

* charge into vp, integrated by the simulator itself (1 V per pC), so that it follows the circuit's
* own charge at every step, breakpoints included. Rq gives the node a DC path (tau = 1 s) and carries
* the cell's leakage at the operating point, which the control block adds back.
Fq vss qint Vvp 1
Cq qint vss 1p
Rq qint vss 1T

* wiring as in jc_core
Cw_clk clk vss 30f
Cw_icp_ref icp_ref vss 20f

.control
* Results are declared first so that they live in the constant plot, not in an analysis's.
setplot const
let period = 6.66667e-9
let tstart = 1e-9
compose trims values 4 7
let i_up = 0*vector(2)
let i_dn = 0*vector(2)
let i_off = 0
let iq = 0
compose run_icp values 4 4 4 7 7 4 4 4 4
compose run_sign values 0 0 1 0 1 0 1 0 1
compose run_vp values 0.6 0.6 0.6 0.6 0.6 0.45 0.45 0.75 0.75
let runs = length(run_icp)
let rows = 33 + 2*(runs - 1)
let row_run = 0*vector(rows)
let row_icp = 0*vector(rows)
let row_sign = 0*vector(rows)
let row_vp = 0*vector(rows)
let row_code = 0*vector(rows)
let row_charge = 0*vector(rows)
let row = 0
let cycles = 0
let qstart = 0
let tend = 0
let t1 = 0
let t2 = 0
let kdx = 0
let rdx = 0
let mdx = 0

* pump currents at both trims from DC states with vpp at 0.6 V, and the cell's own current
while kdx lt 2
  let icp_now = trims[kdx]
  alterparam icp = $&icp_now
  alterparam pumpstate = 0
  reset
  op
  let i_off = i(Vvpp)
  if kdx = 0
    let iq = -i(Vdd_cc)
  end
  alterparam pumpstate = 1
  reset
  op
  let i_up[kdx] = i(Vvpp) - i_off
  alterparam pumpstate = 2
  reset
  op
  let i_dn[kdx] = i_off - i(Vvpp)
  destroy all
  let kdx = kdx + 1
end

* transients: the first runs the ramp, the others codes 32 and 0
alterparam pumpstate = -1
while rdx lt runs
  let icp_now = run_icp[rdx]
  let sign_now = run_sign[rdx]
  let vp_now = run_vp[rdx]
  let ramp_now = rdx = 0
  alterparam icp = $&icp_now
  alterparam sign = $&sign_now
  alterparam vhold = $&vp_now
  alterparam ramp = $&ramp_now
  reset
  save v(qint)
  let cycles = 2
  if rdx = 0
    let cycles = 33
  end
  let tend = tstart + cycles*period + 1.6e-9
  tran 25p $&tend 0 100p

  * charge into vp in cycle m, from 1.5 ns after its rising edge to 1.5 ns after the next, so that
  * the window closing at the next edge is taken whole. The integrator is read against its start,
  * because meas keeps seven digits and the leakage through Rq sets it far from zero.
  let qstart = v(qint)[0]
  let qrel = v(qint) - qstart
  let mdx = 0
  while mdx lt cycles
    let t1 = tstart + mdx*period + 1.5e-9
    let t2 = t1 + period
    meas tran q1 find qrel at=$&t1 > /dev/null
    meas tran q2 find qrel at=$&t2 > /dev/null
    let row_run[row] = rdx
    let row_icp[row] = icp_now
    let row_sign[row] = sign_now
    let row_vp[row] = vp_now
    let row_code[row] = 32*(mdx = 0)
    if rdx = 0
      let row_code[row] = mdx
    end
    let row_charge[row] = 1e-12*(q2 - q1) + (qstart + 0.5*(q1 + q2))*period/1e12
    let row = row + 1
    let mdx = mdx + 1
  end
  destroy all
  let rdx = rdx + 1
end

* tables for cancel_post, one line a cycle and one a trim
set wr_singlescale
setplot new
let cyc_run = const.row_run
let cyc_icp = const.row_icp
let cyc_sign = const.row_sign
let cyc_vp = const.row_vp
let cyc_code = const.row_code
let cyc_charge = const.row_charge
setscale cyc_run
wrdata cancel_cycles.txt cyc_icp cyc_sign cyc_vp cyc_code cyc_charge
setplot new
let pump_icp = const.trims
let pump_up = const.i_up
let pump_down = const.i_dn
setscale pump_icp
wrdata cancel_pump.txt pump_up pump_down
setplot const

let i_up4_ma = 1e3*i_up[0]
let i_dn4_ma = 1e3*i_dn[0]
let i_up7_ma = 1e3*i_up[1]
let i_dn7_ma = 1e3*i_dn[1]
let cancel_iq_ua = 1e6*iq
echo i_up4_ma = $&i_up4_ma
echo i_dn4_ma = $&i_dn4_ma
echo i_up7_ma = $&i_up7_ma
echo i_dn7_ma = $&i_dn7_ma
echo cancel_iq_ua = $&cancel_iq_ua
* bench CPU time, for the budget of CI
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
