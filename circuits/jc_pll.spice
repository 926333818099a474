* jc_pll: the analog loop of jurachirp; the coil sits outside between tank_p, tank_n and vreg
.subckt jc_pll vdd vss en en_pump ref_in clk_ref clk_div bit band3 band2 band1 band0 icp2 icp1 icp0
+ d7 d6 d5 d4 d3 d2 d1 d0 cxs cx5 cx4 cx3 cx2 cx1 cx0 p3 p2 p1 p0 tank_p tank_n vreg out_p out_n

xcore vdd vss en en_pump ref_in clk_ref clk_div bit icp2 icp1 icp0 d7 d6 d5 d4 d3 d2 d1 d0
+ cxs cx5 cx4 cx3 cx2 cx1 cx0 vreg vfine vprop vvar ib_vco ib_cml ib_buf jc_core

* oscillator and output buffer
xvco tank_p tank_n vss band3 band2 band1 band0 vfine vprop vvar ib_vco en vco
xbuf tank_p tank_n out_p out_n vdd vss ib_buf outbuf

* divider chain, 16 + 8 p3 + 4 p2 + 2 p1 + p0
xdiv1 tank_p tank_n mod2 p0 div1 clk_div vreg vdd vss ib_cml cml23
xdiv2 div1 mod3 p1 div2 mod2 vdd vss tspc23
xdiv3 div2 mod4 p2 div3 mod3 vdd vss tspc23
xdiv4 div3 vdd p3 div4 mod4 vdd vss tspc23

* wire loads, 0.2 fF/um of estimated route
cw_clk_div clk_div vss 20f
cw_vprop vprop vss 16f
cw_vfine vfine vss 24f
cw_vvar vvar vss 20f
cw_ib_vco ib_vco vss 20f
cw_ib_cml ib_cml vss 16f
cw_ib_buf ib_buf vss 16f
cw_div1 div1 vss 4f
cw_div2 div2 vss 4f
cw_div3 div3 vss 4f
cw_mod2 mod2 vss 4f
cw_mod3 mod3 vss 4f
cw_mod4 mod4 vss 4f
.ends jc_pll
