model bench: divider chain from the tank to clk_div at a fixed division of 28
.include @HEADER@
.include @NETLIST@

* supplies at the corner's levels, bias from a source into the cell's diode
vdd vdd 0 {vdd}
vreg vreg 0 @VREG@
iib 0 ib @IB_CML@

* tank, each side swinging around vreg, through the coil's resistance
vtp tank_px 0 sin(@VREG@ @AMPLITUDE@ @FREQ@)
vtn tank_nx 0 sin(@VREG@ {-@AMPLITUDE@} @FREQ@)
rtp tank_px tank_p 4
rtn tank_nx tank_n 4

* P = 12 from logic levels through 1 kohm
vhigh hx 0 {vdd}
rp3 hx p3 1k
rp2 hx p2 1k
rp1 0 p1 1k
rp0 0 p0 1k

* chain and its wiring as in jc_pll
xdiv1 tank_p tank_n mod2 p0 div1 clk_div vreg vdd 0 ib cml23
xdiv2 div1 mod3 p1 div2 mod2 vdd 0 tspc23
xdiv3 div2 mod4 p2 div3 mod3 vdd 0 tspc23
xdiv4 div3 vdd p3 div4 mod4 vdd 0 tspc23
cw_clk_div clk_div 0 20f
cw_div1 div1 0 4f
cw_div2 div2 0 4f
cw_div3 div3 0 4f
cw_mod2 mod2 0 4f
cw_mod3 mod3 0 4f
cw_mod4 mod4 0 4f
* the PFD's input and the modulator's clock
cl_clk_div clk_div 0 10f

* The chain has no DC solution while a TSPC clock is high, so its flip-flops start from set levels.
.ic v(xdiv2.qa)=0 v(xdiv3.qa)=0 v(xdiv4.qa)=0
.ic v(xdiv2.qm)={vdd} v(xdiv3.qm)={vdd} v(xdiv4.qm)={vdd}

.options method=trap
.control
tran 4.6p @TSTOP@ 0 4.6p
write div.raw v(tank_p) v(tank_n) v(clk_div) v(xdiv1.qan) v(xdiv1.qap)
.endc
.end
