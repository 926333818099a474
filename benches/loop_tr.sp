loop bench: the whole loop on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/models/coil_pi.spice
.include @ROOT@/circuits/jc_core.spice
.include @ROOT@/circuits/jc_pll.spice
.include @ROOT@/benches/loop_logic.spice
.include presets.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* reference, 150 MHz sine of 0.3 V through 50 ohm, delayed by phase_step from tphase on
bref refx 0 v={0.3*sin(2*pi*150e6*(time - ref_t0 - phase_step*(0.5+0.5*tanh((time-tphase)/1n))))}
rref refx ref_in 50

xpll vdd 0 en en_pump ref_in clk_ref clk_div bit band3 band2 band1 band0 icp2 icp1 icp0
+ d7 d6 d5 d4 d3 d2 d1 d0 cxs cx5 cx4 cx3 cx2 cx1 cx0 p3 p2 p1 p0 tank_p tank_n vreg out_p out_n jc_pll
xcoil tank_p tank_n vreg 0 coil_pi
rload out_p out_n 100
xlogic clk_ref clk_div bit d7 d6 d5 d4 d3 d2 d1 d0 p3 p2 p1 p0 band3 band2 band1 band0
+ icp2 icp1 icp0 word_new cxs cx5 cx4 cx3 cx2 cx1 cx0 en_pump loop_logic

* The TSPC cells' clocks sit high at rest, which closes a loop over nodes that only leakage holds;
* these lines break it during the operating point and release it at the first step.
.ic v(xpll.xdiv2.qa)=0 v(xpll.xdiv3.qa)=0 v(xpll.xdiv4.qa)=0
.ic v(xpll.xdiv2.qm)={vdd} v(xpll.xdiv3.qm)={vdd} v(xpll.xdiv4.qm)={vdd}

* vfine held at its preset through 500 ohm until hold_end, fading out over 1 ns, so that the
* oscillator's start leaves no charge on the DAC's slow output filter
bhold xpll.vfine 0 i={(v(xpll.vfine) - vfine_hold)/500*(0.5-0.5*tanh((time-hold_end)/1n))}

* oscillator start: a 0.6 pC differential charge, which leaves every DC charge in place
ikick tank_n tank_p pulse(0 20m 0 10p 10p 20p 1)

.control
save clk_ref clk_div bit v(tank_p) v(tank_n) v(xpll.xcore.vp) v(xpll.xcore.vint) v(xpll.vfine)
+ v(xpll.xcore.xrefbuf.bias) i(vdd) p3 p2 p1 p0 d7 d6 d5 d4 d3 d2 d1 d0 word_new
@STOP@
tran 4.6p @TSTOP@ 0 4.6p
write tr.raw
.endc
.end
