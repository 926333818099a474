model bench: cp_tdc's proportional pump against vp, each side on alone, for its output range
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

* switch levels through 1 kohm, upstate = 1 for the source and 0 for the sink
.param upstate = 1
vup upx 0 {upstate*vdd}
bupb upbx 0 v={vdd} - v(upx)
bdn dnx 0 v={vdd} - v(upx)
bdnb dnbx 0 v=v(upx)
rup upx up 1k
rupb upbx upb 1k
rdn dnx dn 1k
rdnb dnbx dnb 1k

* comparator in precharge, integrator held
vclk clk_ref 0 {vdd}
vvint vint 0 @VCM@
vvp vp 0 @VCM@
xcp up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk_ref bit vcm vdd_cp 0 cp_tdc

.control
dc vvp 0 @VDD@ 0.01
write source.raw i(vvp)
alterparam upstate = 0
reset
dc vvp 0 @VDD@ 0.01
write sink.raw i(vvp)
.endc
.end
