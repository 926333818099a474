* cp_tdc with its supplies, bias and held DC state, shared by the pump and cp benches
.include ../circuits/cp_tdc.spice

* dcmode = 1 holds the pump inputs and outputs for the DC currents, and the cp bench clears it for
* its transients
.param dcmode=1 upstate=0 dnstate=0

Vss vss 0 0
Vdd vdd vss {vdd}
* own supply for cp_tdc, so its current can be read
Vdd_cp vdd_cp vss {vdd}

* icp = 4 from logic levels
Vicp2 icp2x vss {vdd}
Vicp1 icp1x vss 0
Vicp0 icp0x vss 0
Ricp2 icp2x icp2 1k
Ricp1 icp1x icp1 1k
Ricp0 icp0x icp0 1k

* bias current and common-mode reference
Iref vdd icp_ref 50u
Vcm vcmx vss 0.6
Rcm vcmx vcm 1k
Ccm vcm vss 10p

Xcp up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk_ref bit vcm vdd_cp vss cp_tdc
Cw_icp_ref icp_ref vss 20f
Cw_vcm vcm vss 20f

.if (dcmode == 1)

* switch levels from logic through 1 kohm, pump outputs held; the complements follow the sources
* so that one DC sweep turns a pump on without disturbing the comparator's latch
Vup upx vss {upstate*vdd}
Bupb upbx vss v={vdd} - v(upx)
Vdn dnx vss {dnstate*vdd}
Bdnb dnbx vss v={vdd} - v(dnx)
Rup upx up 1k
Rupb upbx upb 1k
Rdn dnx dn 1k
Rdnb dnbx dnb 1k
Vref clk_ref vss {vdd}
Vvp vp vss 0.6
Vvint vint vss 0.6

.endif

.control
* DC currents of both pumps with the outputs at 0.6 V; each comes from one sweep that turns the
* pump on, so the TDC reading keeps whatever state the DC solution gave the comparator's latch
* Results are declared first so that they live in the constant plot, not in an analysis's.
let vsup = 0
let i_up = 0
let t_up = 0
let i_dn = 0
let t_dn = 0
let cp_mismatch_pct = 0
let tdc_mismatch_pct = 0
let mismatch_pct = 0
op
let vsup = v(vdd)
dc Vup 0 $&vsup $&vsup
let i_up = i(Vvp)[1] - i(Vvp)[0]
let t_up = i(Vvint)[1] - i(Vvint)[0]
dc Vdn 0 $&vsup $&vsup
let i_dn = i(Vvp)[0] - i(Vvp)[1]
let t_dn = i(Vvint)[0] - i(Vvint)[1]
setplot const

let cp_mismatch_pct = 200*(i_up - i_dn)/(i_up + i_dn)
let tdc_mismatch_pct = 200*(t_up - t_dn)/(t_up + t_dn)
let mismatch_pct = abs(cp_mismatch_pct)
if abs(tdc_mismatch_pct) gt mismatch_pct
  let mismatch_pct = abs(tdc_mismatch_pct)
end
let i_up_ma = 1e3*i_up
let i_dn_ma = 1e3*i_dn
let i_tdc_ua = 0.5e6*(t_up + t_dn)

echo cp_mismatch_pct = $&cp_mismatch_pct
echo tdc_mismatch_pct = $&tdc_mismatch_pct
echo mismatch_pct = $&mismatch_pct
echo i_up_ma = $&i_up_ma
echo i_dn_ma = $&i_dn_ma
echo i_tdc_ua = $&i_tdc_ua
.endc
