* cp_cancel: signed charge DAC on vp that cancels the modulator's known quantization phase

* one unit: source and sink of one unit current, their steering switches and their gates
* Each bit is this slice with m = 1 to 16, so every bit has the unit's own timing.
.subckt cp_cancel_unit bit en_src en_snkb win winb bp vcp bn vcn vp dump vdd vss

* bit complement, settled long before the window
XMbi_n bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMbi_p bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* output gates, one stage after the enables
XMso_n1 src_onb en_src so_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMso_n2 so_mid bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMso_p1 src_onb en_src vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMso_p2 src_onb bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMko_p1 ko_mid en_snkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMko_p2 snk_on bitb ko_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMko_n1 snk_on en_snkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMko_n2 snk_on bitb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* dump gates, one stage later: each output switch turns on before its dump switch turns off, and
* off before it turns back on
XMpa_n1 pd_b win pa_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpa_n2 pa_mid bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpa_p1 pd_b win vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpa_p2 pd_b bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpi_n pd_off pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpi_p pd_off pd_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMna_p1 na_mid winb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMna_p2 nd_on bitb na_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMna_n1 nd_on winb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMna_n2 nd_on bitb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMni_n nd_offb nd_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMni_p nd_offb nd_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rail gates: the other array's unit leaves the dump for a rail, which keeps the dump balanced
XMri_n src_on src_onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMri_p src_on src_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrk_n snk_onb snk_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrk_p snk_onb snk_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* source, 2.18 uA at icp = 4, at the pump's current densities, switches included, so that it loses
* current at low headroom as the pump does. The switches are triode, and the steering node sits one
* small drop above vp or the dump, which the buffer holds at vp, so it barely moves as the unit turns on.
XMps ps bp vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1
XMpc sp vcp ps vdd sg13_lv_pmos w=0.7u l=0.5u ng=1
XMpo_sw vp src_onb sp vdd sg13_lv_pmos w=0.18u l=0.13u ng=1
XMpd_sw dump pd_off sp vdd sg13_lv_pmos w=0.18u l=0.13u ng=1
XMpr_sw vss snk_onb sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* sink, the same current; the long source and cascode keep it within 1 % over vp = 0.45 to 0.75 V
XMns ns bn vss vss sg13_lv_nmos w=0.917u l=2u ng=1
XMnc sn vcn ns vss sg13_lv_nmos w=0.7u l=1u ng=1
XMno_sw vp snk_on sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMnd_sw dump nd_offb sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMnr_sw vdd src_on sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends cp_cancel_unit

* static latch, transparent while len is high
.subckt cp_cancel_latch d q len lenb vdd vss
XMi_p1 i_p d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMi_p2 qb lenb i_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMi_n2 qb len i_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi_n1 i_n d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMo_n q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMo_p q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMf_p1 f_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf_p2 qb len f_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf_n2 qb lenb f_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf_n1 f_n q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends cp_cancel_latch

.subckt cp_cancel cxs cx4 cx3 cx2 cx1 cx0 clk icp2 icp1 icp0 icp_ref vp vdd vss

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

* cascoded diodes of 12 units each
* XMpl is 1.4 % narrow, which puts the sink on the source's level in the middle of the corners.
XMpd bp_mid bp vdd vdd sg13_lv_pmos w=14.4u l=1u ng=12
XMpdc bp vcp bp_mid vdd sg13_lv_pmos w=8.4u l=0.5u ng=12
XMpl bl_mid bp vdd vdd sg13_lv_pmos w=14.2u l=1u ng=12
XMplc bn vcp bl_mid vdd sg13_lv_pmos w=8.4u l=0.5u ng=12
XMndc bn vcn bn_mid vss sg13_lv_nmos w=8.4u l=1u ng=12
XMnd bn_mid bn vss vss sg13_lv_nmos w=11u l=2u ng=12

* cascode gate bias; vcp with cp_tdc's own devices, because a narrower diode sits 50 mV away and
* the sources would not see the pump's drain voltage
XMcpl vcp icp_ref vss vss sg13_lv_nmos w=4u l=2u ng=1
XMcpd vcp vcp vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1
XMcnl vcn vcp vdd vdd sg13_lv_pmos w=0.34u l=1u ng=1
XMcnd vcn vcn vss vss sg13_lv_nmos w=0.3u l=2u ng=1

* clock buffers and array enables; win, winb and the enables each drive 31 unit inputs
XMk1_n clk_1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMk1_p clk_1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk2_n clk_d clk_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMk2_p clk_d clk_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMw_n win clk_d vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMw_p win clk_d vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMwb_n winb win vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMwb_p winb win vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMes_n1 en_src clk_d vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMes_n2 en_src sign vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMes_p1 es_mid clk_d vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMes_p2 en_src sign es_mid vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMek_p1 en_snkb win vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMek_p2 en_snkb sign vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMek_n1 en_snkb win ek_mid vss sg13_lv_nmos w=6u l=0.13u ng=2
XMek_n2 ek_mid sign vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* input latches, transparent from three stages after the last output switch is off until three
* stages after the window opens, so that bits which change right after the rising clk edge cannot cut
* the closing window short
XMl1_n len_1 winb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMl1_p len_1 winb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMl2_n len_2 len_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMl2_p len_2 len_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMl3_n lenb len_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMl3_p lenb len_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMl4_n len lenb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMl4_p len lenb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xls cxs sign len lenb vdd vss cp_cancel_latch
Xl0 cx0 bit0 len lenb vdd vss cp_cancel_latch
Xl1 cx1 bit1 len lenb vdd vss cp_cancel_latch
Xl2 cx2 bit2 len lenb vdd vss cp_cancel_latch
Xl3 cx3 bit3 len lenb vdd vss cp_cancel_latch
Xl4 cx4 bit4 len lenb vdd vss cp_cancel_latch

* binary-weighted bits
Xbit0 bit0 en_src en_snkb win winb bp vcp bn vcn vp dump vdd vss cp_cancel_unit m=1
Xbit1 bit1 en_src en_snkb win winb bp vcp bn vcn vp dump vdd vss cp_cancel_unit m=2
Xbit2 bit2 en_src en_snkb win winb bp vcp bn vcn vp dump vdd vss cp_cancel_unit m=4
Xbit3 bit3 en_src en_snkb win winb bp vcp bn vcn vp dump vdd vss cp_cancel_unit m=8
Xbit4 bit4 en_src en_snkb win winb bp vcp bn vcn vp dump vdd vss cp_cancel_unit m=16

* dump buffer, holds the dump at vp; cp_tdc's at a quarter of its current
XMbu_1 bu_load vp bu_tail vss sg13_lv_nmos w=1u l=0.5u ng=1
XMbu_2 dump dump bu_tail vss sg13_lv_nmos w=1u l=0.5u ng=1
XMbu_3 bu_load bu_load vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMbu_4 dump bu_load vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMbu_t bu_tail icp_ref vss vss sg13_lv_nmos w=2u l=2u ng=1
XCdump dump vss cap_cmim w=18u l=18u
.ends cp_cancel
