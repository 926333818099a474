* jc_pll for the settling run: transistor cells around the behavioural oscillator and dividers
* The deck includes bias_bm, vref, refbuf, pfd, cp_tdc, prop_rc and dac_r2r from circuits/.
.include beh_oscdiv.spice
.include beh_support.spice

.subckt jc_pll vdd vss en ref_in clk_ref clk_div bit band3 band2 band1 band0 icp2 icp1 icp0
+ d7 d6 d5 d4 d3 d2 d1 d0 p3 p2 p1 p0 tank_p tank_n vreg out_p out_n
+ params: div_p_start=12 div_phase0=0

* bias, regulator and references
xbias vdd vss en ib_vco ib_cml ib_buf ib_ldo ib_ref icp_ref bias_bm
xldo vdd vss en ib_ldo vreg beh_ldo
xref vdd vss en ib_ref vrefdac vcm vvar vth vref

* reference, phase detector, pumps and TDC
xrefbuf ref_in clk_ref vdd vss refbuf
xpfd clk_ref clk_div up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk_ref bit vth vdd vss cp_tdc
xrc vp vcm vprop vss prop_rc
xdac d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vfine vdd vss dac_r2r

* oscillator and divider chain, and the output buffer
xosc tank_p tank_n vss band3 band2 band1 band0 vfine vprop vvar ib_vco en p3 p2 p1 p0 clk_div
+ vreg vdd ib_cml beh_oscdiv div_p_start={div_p_start} div_phase0={div_phase0}
xbuf tank_p tank_n out_p out_n vdd vss ib_buf beh_outbuf

* wire loads, as in jc_core and jc_pll
cw_clk_ref clk_ref vss 30f
cw_clk_div clk_div vss 20f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vp vp vss 10f
cw_vprop vprop vss 16f
cw_vfine vfine vss 24f
cw_vcm vcm vss 20f
cw_vth vth vss 20f
cw_vvar vvar vss 20f
cw_vrefdac vrefdac vss 16f
cw_icp_ref icp_ref vss 20f
cw_ib_ldo ib_ldo vss 10f
cw_ib_ref ib_ref vss 10f
cw_bit bit vss 20f
.ends jc_pll
