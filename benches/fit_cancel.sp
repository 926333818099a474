model bench: cp_cancel's charge a cycle at codes 16 and 0 of both signs, vp held at V_cm
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* icp = 4 from logic levels
vhigh hx 0 {vdd}
ricp2 hx icp2 1k
ricp1 0 icp1 1k
ricp0 0 icp0 1k

* pump reference current into a copy of cp_tdc's reference diode, since the rest of cp_tdc would
* only idle here
iref vdd icp_ref @ICP_REF@
xmref icp_ref icp_ref 0 0 sg13_lv_nmos w=16u l=2u ng=4
cw_icp_ref icp_ref 0 20f

* clk_ref, high at the start, so that cycle m runs from T0 + m periods with its window in its low half
vclk clkx 0 pulse({vdd} 0 {@T0@ + @PERIOD@/2} 50p 50p {@PERIOD@/2 - 50p} @PERIOD@)
rclk clkx clk_ref 100
cw_clk_ref clk_ref 0 30f

* codes 16 and 0 as a source in cycles 0 and 1 and as a sink in cycles 2 and 3, from logic levels
* through 1 kohm, each change 0.2 ns after a rising edge
vb4 b4x 0 pulse(0 {vdd} {@T0@ + 0.2n} 50p 50p {@PERIOD@ - 50p} {2*@PERIOD@})
vs sx 0 pwl(0 0 {@T0@ + 0.2n + 2*@PERIOD@} 0 {@T0@ + 0.25n + 2*@PERIOD@} {vdd})
rb4 b4x cx4 1k
rs sx cxs 1k
rb3 0 cx3 1k
rb2 0 cx2 1k
rb1 0 cx1 1k
rb0 0 cx0 1k

xcc cxs cx4 cx3 cx2 cx1 cx0 clk_ref icp2 icp1 icp0 icp_ref vp vdd 0 cp_cancel
vvp vp 0 @VCM@

* charge into vp, integrated by the simulator itself (1 V per pC), and rq, which carries the cell's
* leakage at the operating point for the fit to add back
fq 0 qint vvp 1
cq qint 0 1p
rq qint 0 1T

.options chgtol=1e-15
.control
tran 25p @TSTOP@ 0 100p
write cancel.raw v(qint)
.endc
.end
