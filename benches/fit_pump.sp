model bench: PFD and cp_tdc, pump charge a cycle against the divider's offset, outputs held
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}

* icp = 4 from logic levels
vhigh hx 0 {vdd}
ricp2 hx icp2 1k
ricp1 0 icp1 1k
ricp0 0 icp0 1k

* pump reference current and V_cm at the corner's levels
iref vdd icp_ref @ICP_REF@
vcmx vcmx 0 @VCM@
rcm vcmx vcm 1k
ccm vcm 0 10p

* clocks with 50 ps edges through 1 kohm; the divider's edges move by a set offset each cycle
vref refx 0 pulse(0 {vdd} @T0@ 50p 50p {@PERIOD@/2 - 50p} @PERIOD@)
rref refx clk_ref 1k
vdiv divx 0 pwl(@DIV_PWL@)
rdiv divx clk_div 1k

ren_pump vdd en_pump 1k
xpfd clk_ref clk_div en_pump up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk_ref bit vcm vdd_cp 0 cp_tdc

* wiring as in jc_core
cw_clk_ref clk_ref 0 30f
cw_clk_div clk_div 0 20f
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_bit bit 0 20f
cw_icp_ref icp_ref 0 20f

* both pump outputs held, vp at the lock point and vint on one side of V_cm
vvp vp 0 @VP@
vvint vint 0 @VINT@

* the PFD starts idle
.ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd}
.control
tran 25p @TSTOP@ 0 25p
write pump.raw v(clk_ref) v(clk_div) v(up) v(dn) v(bit) i(vvp) i(vvint)
.endc
.end
