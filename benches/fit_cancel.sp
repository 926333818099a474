model bench: cancel DAC charge a cycle into vp, each sign at code 0 and full scale
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* icp = 4 from logic levels
vhigh hx 0 {vdd}
ricp2 hx icp2 1k
ricp1 0 icp1 1k
ricp0 0 icp0 1k

* pump reference current into a copy of cp_tdc's reference diode
iref vdd icp_ref @ICP_REF@
xmref icp_ref icp_ref 0 0 sg13_lv_nmos w=16u l=2u ng=4
cw_icp_ref icp_ref 0 20f

* clk_ref with 50 ps edges through 100 ohm, high at the operating point, rising at T0 + k T
vclk clkx 0 pulse({vdd} 0 {@T0@ + @PERIOD@/2} 50p 50p {@PERIOD@/2 - 50p} @PERIOD@)
rclk clkx clk_ref 100
cw_clk_ref clk_ref 0 30f

* sign and the top bit through 1 kohm, changing 0.2 ns after a rising edge; the rest stay low
vsign signx 0 pwl(@SIGN_PWL@)
rsign signx cxs 1k
vtop topx 0 pwl(@TOP_PWL@)
rtop topx cx5 1k
rcx4 0 cx4 1k
rcx3 0 cx3 1k
rcx2 0 cx2 1k
rcx1 0 cx1 1k
rcx0 0 cx0 1k

xcancel cxs cx5 cx4 cx3 cx2 cx1 cx0 clk_ref icp2 icp1 icp0 icp_ref vp vdd 0 cp_cancel
cw_vp vp 0 10f

* vp held at V_cm
vvp vp 0 @VCM@

.control
tran 25p @TSTOP@ 0 25p
write cancel.raw v(clk_ref) i(vvp)
.endc
.end
