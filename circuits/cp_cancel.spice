* cp_cancel: signed charge DAC on vp that cancels the modulator's known quantization phase

* one unit: a source and a sink, each steered by its bit to the array's sum node or to the dump
* Each bit is this slice with m = 1 to 32. The bits only change after the window has closed, while
* both sum nodes sit on the dump, so a bit change puts no charge on vp and needs no latch.
.subckt cp_cancel_unit bit bitb bp vcp bn vcn psum nsum dump vdd vss

* source, 1.06 uA at icp = 4, half the pump's current density
* The units are 3 % narrower than a diode finger because the clock chain's rise and fall delays make
* the window about 3 % longer than half a period at tt and fast (5 % at slow).
XMps ps bp vdd vdd sg13_lv_pmos w=1.164u l=1u ng=1
XMpc sp vcp ps vdd sg13_lv_pmos w=0.7u l=0.5u ng=1
XMpo psum bitb sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMpd dump bit sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* sink, the same current
XMns ns bn vss vss sg13_lv_nmos w=0.89u l=2u ng=1
XMnc sn vcn ns vss sg13_lv_nmos w=0.7u l=1u ng=1
XMno nsum bit sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMnd dump bitb sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends cp_cancel_unit

.subckt cp_cancel cxs cx5 cx4 cx3 cx2 cx1 cx0 clk icp2 icp1 icp0 icp_ref vp vdd vss

* trimmed bias leg, the pump's leg scaled by 0.2616: 4 fixed units and 4, 2, 1 switched by icp
* Every finger is one trim unit wide, so the trim steps keep their ratio; the fixed leg is 6 % narrow,
* as in cp_tdc, because its drain sits 0.2 V above icp_ref.
XMtr_f bp icp_ref vss vss sg13_lv_nmos w=4.51u l=2u ng=4
XMtr_2 tr_2 icp_ref vss vss sg13_lv_nmos w=4.8u l=2u ng=4
XMtr_1 tr_1 icp_ref vss vss sg13_lv_nmos w=2.4u l=2u ng=2
XMtr_0 tr_0 icp_ref vss vss sg13_lv_nmos w=1.2u l=2u ng=1
XMts_2 bp icp2 tr_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMts_1 bp icp1 tr_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMts_0 bp icp0 tr_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cascoded diodes of 24 units each; the PMOS copy is 1.4 % narrow for the sink diode's higher drain
XMpd bp_mid bp vdd vdd sg13_lv_pmos w=28.8u l=1u ng=24
XMpdc bp vcp bp_mid vdd sg13_lv_pmos w=16.8u l=0.5u ng=24
XMpl bl_mid bp vdd vdd sg13_lv_pmos w=28.4u l=1u ng=24
XMplc bn vcp bl_mid vdd sg13_lv_pmos w=16.8u l=0.5u ng=24
XMndc bn vcn bn_mid vss sg13_lv_nmos w=16.8u l=1u ng=24
XMnd bn_mid bn vss vss sg13_lv_nmos w=22u l=2u ng=24

* cascode gate bias, cp_tdc's at a quarter of its current
XMcpl vcp icp_ref vss vss sg13_lv_nmos w=4u l=2u ng=1
XMcpd vcp vcp vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1
XMcnl vcn vcp vdd vdd sg13_lv_pmos w=0.34u l=1u ng=1
XMcnd vcn vcn vss vss sg13_lv_nmos w=0.3u l=2u ng=1

* window, high while clk is low, and the sign
XMk1_n ck1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMk1_p ck1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk2_n ck2 ck1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMk2_p ck2 ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMw_n win ck2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMw_p win ck2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMwb_n winb win vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMwb_p winb win vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMs_n signb cxs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs_p signb cxs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMs2_n sign signb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs2_p sign signb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* steering of the sums: to vp for the sign's array, to its rail for the other, to the dump outside
* the window; ps_vp_b = not(win and not sign), ps_rail_b = not(win and sign)
XMa1_n ps_vp_b win a1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMa2_n a1 signb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMa1_p ps_vp_b win vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa2_p ps_vp_b signb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb1_n ps_rail_b win b1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb2_n b1 sign vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb1_p ps_rail_b win vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb2_p ps_rail_b sign vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMc_n ns_rail ps_vp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMc_p ns_rail ps_vp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMd_n ns_vp ps_rail_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd_p ns_vp ps_rail_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Sum switches carry up to 50 uA at icp = 7. The PMOS ones are wide because their source sits at vp,
* so they see only 0.6 V of gate drive, and 80 mV across them would eat the sources' headroom.
XMpv vp ps_vp_b psum vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMpr vss ps_rail_b psum vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpdu dump win psum vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMnv vp ns_vp nsum vss sg13_lv_nmos w=4u l=0.13u ng=2
XMnr vdd ns_rail nsum vss sg13_lv_nmos w=1u l=0.13u ng=1
XMndu dump winb nsum vss sg13_lv_nmos w=4u l=0.13u ng=2

* bit complements
XMi0_n cx0b cx0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi0_p cx0b cx0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMi1_n cx1b cx1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi1_p cx1b cx1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMi2_n cx2b cx2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi2_p cx2b cx2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMi3_n cx3b cx3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi3_p cx3b cx3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMi4_n cx4b cx4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMi4_p cx4b cx4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMi5_n cx5b cx5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi5_p cx5b cx5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* binary-weighted bits
Xbit0 cx0 cx0b bp vcp bn vcn psum nsum dump vdd vss cp_cancel_unit m=1
Xbit1 cx1 cx1b bp vcp bn vcn psum nsum dump vdd vss cp_cancel_unit m=2
Xbit2 cx2 cx2b bp vcp bn vcn psum nsum dump vdd vss cp_cancel_unit m=4
Xbit3 cx3 cx3b bp vcp bn vcn psum nsum dump vdd vss cp_cancel_unit m=8
Xbit4 cx4 cx4b bp vcp bn vcn psum nsum dump vdd vss cp_cancel_unit m=16
Xbit5 cx5 cx5b bp vcp bn vcn psum nsum dump vdd vss cp_cancel_unit m=32

* dump buffer, holds the dump at vp; cp_tdc's at a quarter of its current
XMbu_1 bu_load vp bu_tail vss sg13_lv_nmos w=1u l=0.5u ng=1
XMbu_2 dump dump bu_tail vss sg13_lv_nmos w=1u l=0.5u ng=1
XMbu_3 bu_load bu_load vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMbu_4 dump bu_load vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMbu_t bu_tail icp_ref vss vss sg13_lv_nmos w=2u l=2u ng=1
XCdump dump vss cap_cmim w=18u l=18u

* wiring, 0.2 fF/um: the sums run along both arrays
Cw_psum psum vss 12f
Cw_nsum nsum vss 12f
Cw_dump dump vss 12f
.ends cp_cancel
