* jc_core: bias, references, phase detector, pumps, TDC, loop filter and fine DAC of jc_pll
.subckt jc_core vdd vss en en_pump ref_in clk_ref clk_div bit icp2 icp1 icp0 d7 d6 d5 d4 d3 d2 d1 d0
+ cxs cx5 cx4 cx3 cx2 cx1 cx0 vreg vfine vprop vvar ib_vco ib_cml ib_buf

* bias, regulator and references
xbias vdd vss en ib_vco ib_cml ib_buf ib_ldo ib_ref icp_ref bias_bm
xldo vdd vss en ib_ldo vreg ldo
xref vdd vss en ib_ref vrefdac vcm vvar vth vref

* reference, phase detector, pumps and TDC
xrefbuf ref_in clk_ref vdd vss refbuf
xpfd clk_ref clk_div en_pump up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk_ref bit vth vdd vss cp_tdc
xcancel cxs cx5 cx4 cx3 cx2 cx1 cx0 clk_ref icp2 icp1 icp0 icp_ref vp vdd vss cp_cancel
xrc vp vcm vprop vss prop_rc
xdac d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vfine vdd vss dac_r2r

* wire loads, 0.2 fF/um of estimated route
cw_clk_ref clk_ref vss 30f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vp vp vss 10f
cw_vcm vcm vss 20f
cw_vth vth vss 20f
cw_vrefdac vrefdac vss 16f
cw_icp_ref icp_ref vss 20f
cw_ib_ldo ib_ldo vss 10f
cw_ib_ref ib_ref vss 10f
cw_bit bit vss 20f
.ends jc_core
