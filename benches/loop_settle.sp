loop bench: settling run, transistor core with the oscillator and divider behavioural and fitted at the corner
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/jc_core.spice
.include @ROOT@/benches/beh/beh_oscdiv.spice
.include @ROOT@/benches/loop_logic.spice
.include presets.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* reference, 150 MHz sine of 0.3 V through 50 ohm, delayed by phase_step from tphase on
bref refx 0 v={0.3*sin(2*pi*150e6*(time - ref_t0 - phase_step*(0.5+0.5*tanh((time-tphase)/1n))))}
rref refx ref_in 50

xcore vdd 0 en en_pump ref_in clk_ref clk_div bit icp2 icp1 icp0 d7 d6 d5 d4 d3 d2 d1 d0
+ cxs cx5 cx4 cx3 cx2 cx1 cx0 vreg vfine vprop vvar ib_vco ib_cml ib_buf jc_core
xosc tank_p tank_n 0 band3 band2 band1 band0 vfine vprop vvar ib_vco en p3 p2 p1 p0 clk_div
+ vreg vdd ib_cml beh_oscdiv div_p_start={p_start} div_phase0={div_phase0}
xmbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=2
cw_clk_div clk_div 0 20f
xlogic clk_ref clk_div bit d7 d6 d5 d4 d3 d2 d1 d0 p3 p2 p1 p0 band3 band2 band1 band0
+ icp2 icp1 icp0 word_new cxs cx5 cx4 cx3 cx2 cx1 cx0 en_pump loop_logic

.control
save clk_ref clk_div bit v(xcore.vp) v(xcore.vint) v(vfine) v(vprop) i(vdd)
+ v(xosc.n3) v(xosc.n2) v(xosc.n1) v(xosc.n0) word_new d7 d6 d5 d4 d3 d2 d1 d0 p3 p2 p1 p0
+ v(xcore.xrefbuf.bias)
tran 100p @TSTOP@
write settle.raw
.endc
.end
