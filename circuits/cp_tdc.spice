* cp_tdc: proportional pump, TDC pump, integrator, clocked comparator and one-bit charge feedback
.subckt cp_tdc up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk bit vth vdd vss

* reference diode, 4 units of 12.5 uA
XMref icp_ref icp_ref vss vss sg13_lv_nmos w=16u l=2u ng=4

* proportional bias leg, 4 fixed units and 4, 2, 1 switched by icp
* The fixed legs here and in the TDC bias are 6 % narrow because their drains sit 0.2 V above the diode's.
XMtr_f bp_diode icp_ref vss vss sg13_lv_nmos w=15.1u l=2u ng=4
XMtr_2 tr_2 icp_ref vss vss sg13_lv_nmos w=16u l=2u ng=4
XMtr_1 tr_1 icp_ref vss vss sg13_lv_nmos w=8u l=2u ng=2
XMtr_0 tr_0 icp_ref vss vss sg13_lv_nmos w=4u l=2u ng=1
XMts_2 bp_diode icp2 tr_2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMts_1 bp_diode icp1 tr_1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMts_0 bp_diode icp0 tr_0 vss sg13_lv_nmos w=2u l=0.13u ng=1

* proportional pump bias, cascoded diodes at a fifth of the pump
XMpd bp_mid bp_diode vdd vdd sg13_lv_pmos w=56u l=1u ng=14
XMpdc bp_diode vcp bp_mid vdd sg13_lv_pmos w=32u l=0.5u ng=8
XMpl bl_mid bp_diode vdd vdd sg13_lv_pmos w=56u l=1u ng=14
XMplc bn_diode vcp bl_mid vdd sg13_lv_pmos w=32u l=0.5u ng=8
XMndc bn_diode vcn bn_mid vss sg13_lv_nmos w=16u l=0.5u ng=4
XMnd bn_mid bn_diode vss vss sg13_lv_nmos w=42u l=1u ng=6

* proportional pump, 0.5 mA at icp = 4
* Sources near weak inversion leave 0.23 V of headroom each side; 0.5 um cascodes keep DIBL out of the
* mirror ratio; 40 um PMOS switches drop about 40 mV.
XMpp_s pp_src bp_diode vdd vdd sg13_lv_pmos w=280u l=1u ng=70
XMpp_c pp_steer vcp pp_src vdd sg13_lv_pmos w=160u l=0.5u ng=40
XMpp_o vp upb pp_steer vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMpp_d dump_p up pp_steer vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMnp_o vp dn np_steer vss sg13_lv_nmos w=10u l=0.13u ng=2
XMnp_d dump_p dnb np_steer vss sg13_lv_nmos w=10u l=0.13u ng=2
XMnp_c np_steer vcn np_src vss sg13_lv_nmos w=80u l=0.5u ng=20
XMnp_s np_src bn_diode vss vss sg13_lv_nmos w=210u l=1u ng=30

* dump buffer, holds dump_p at vp; 25 uA tail, the 1.9 pF at dump_p takes the fast steps
XMbp_1 bp_load vp bp_tail vss sg13_lv_nmos w=4u l=0.5u ng=1
XMbp_2 dump_p dump_p bp_tail vss sg13_lv_nmos w=4u l=0.5u ng=1
XMbp_3 bp_load bp_load vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMbp_4 dump_p bp_load vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMbp_t bp_tail icp_ref vss vss sg13_lv_nmos w=8u l=2u ng=2
XCdump_p dump_p vss cap_cmim w=36u l=36u

* TDC bias, untrimmed 50 uA leg, cascoded diodes at half the pump
XMtl bt_diode icp_ref vss vss sg13_lv_nmos w=15.1u l=2u ng=4
XMtd bt_mid bt_diode vdd vdd sg13_lv_pmos w=28u l=1u ng=7
XMtdc bt_diode vcp bt_mid vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMtll btl_mid bt_diode vdd vdd sg13_lv_pmos w=28u l=1u ng=7
XMtllc btn_diode vcp btl_mid vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMtndc btn_diode vcn btn_mid vss sg13_lv_nmos w=8u l=0.5u ng=2
XMtnd btn_mid btn_diode vss vss sg13_lv_nmos w=21u l=1u ng=3

* cascode gate bias
XMcpl vcp icp_ref vss vss sg13_lv_nmos w=4u l=2u ng=1
XMcpd vcp vcp vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1
XMcnl vcn bt_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMcnd vcn vcn vss vss sg13_lv_nmos w=1.2u l=2u ng=1

* TDC pump, 100 uA, the proportional pump scaled by 1/5
XMpt_s pt_src bt_diode vdd vdd sg13_lv_pmos w=56u l=1u ng=14
XMpt_c pt_steer vcp pt_src vdd sg13_lv_pmos w=32u l=0.5u ng=8
XMpt_o vint upb pt_steer vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMpt_d dump_t up pt_steer vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMnt_o vint dn nt_steer vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnt_d dump_t dnb nt_steer vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnt_c nt_steer vcn nt_src vss sg13_lv_nmos w=16u l=0.5u ng=4
XMnt_s nt_src btn_diode vss vss sg13_lv_nmos w=42u l=1u ng=6

* dump buffer, holds dump_t at vint; 12.5 uA tail
XMbt_1 bt_load vint bt_tail vss sg13_lv_nmos w=2u l=0.5u ng=1
XMbt_2 dump_t dump_t bt_tail vss sg13_lv_nmos w=2u l=0.5u ng=1
XMbt_3 bt_load bt_load vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMbt_4 dump_t bt_load vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMbt_t bt_tail icp_ref vss vss sg13_lv_nmos w=4u l=2u ng=1
XCdump_t dump_t vss cap_cmim w=18u l=18u

* integrator, 1 pF: one feedback packet moves vint by 16 mV
XCint vint vss cap_cmim w=25.8u l=25.8u

* one-bit feedback, 2.4 uA (0.024 of the TDC pump) for a whole reference period, so the full scale
* Q_fb / I_tdc = 0.024 T_ref = 160 ps is a mirror ratio times the clock period. Cascodes at the pump's
* current density give the sources the pump's drain voltage; the source widths were set on the cp bench
* because single narrow fingers carry less current per micron than the pump's wide ones.
XMfp_s fp_mid bt_diode vdd vdd sg13_lv_pmos w=1.28u l=1u ng=1
XMfp_c fp_steer vcp fp_mid vdd sg13_lv_pmos w=0.75u l=0.5u ng=1
XMfp_o vint bit fp_steer vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMfp_d dump_t bit_qb fp_steer vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMfn_o vint bit fn_steer vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMfn_d dump_t bit_qb fn_steer vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMfn_c fn_steer vcn fn_mid vss sg13_lv_nmos w=0.4u l=0.5u ng=1
XMfn_s fn_mid btn_diode vss vss sg13_lv_nmos w=1.5u l=1u ng=1

* comparator clock, evaluates while clk is low
XMck_n clk_sa clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMck_p clk_sa clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* StrongARM latch, cmp_n falls when vint is above vth
* Inputs are small because their kickback lands on vint and vth.
XMsa_t sa_tail clk_sa vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMsa_ip sa_p vint sa_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XMsa_in sa_n vth sa_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XMsa_np cmp_n cmp_p sa_p vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa_nn cmp_p cmp_n sa_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa_pp cmp_n cmp_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsa_pn cmp_p cmp_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsa_rn cmp_n clk_sa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsa_rp cmp_p clk_sa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsa_rsp sa_p clk_sa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMsa_rsn sa_n clk_sa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* buffers keep the latch's state off the StrongARM nodes, which would otherwise favour the last decision
XMbs_n bit_set cmp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbs_p bit_set cmp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbr_n bit_clr cmp_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbr_p bit_clr cmp_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* NOR latch holds the decision through the precharge phase
XMsr1_n1 bit_q bit_clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsr1_n2 bit_q bit_qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsr1_p1 sr1_s bit_clr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsr1_p2 bit_q bit_qb sr1_s vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsr2_n1 bit_qb bit_set vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsr2_n2 bit_qb bit_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsr2_p1 sr2_s bit_set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsr2_p2 bit_qb bit_q sr2_s vdd sg13_lv_pmos w=2u l=0.13u ng=1

* bit driver
XMbit_n bit bit_qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMbit_p bit bit_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* wiring, 0.2 fF/um: bias lines run along the pump arrays, steering nodes across them
Cw_vcp vcp vss 30f
Cw_vcn vcn vss 30f
Cw_bp_diode bp_diode vss 20f
Cw_bn_diode bn_diode vss 20f
Cw_bt_diode bt_diode vss 20f
Cw_btn_diode btn_diode vss 20f
Cw_pp_steer pp_steer vss 12f
Cw_np_steer np_steer vss 10f
Cw_pt_steer pt_steer vss 4f
Cw_nt_steer nt_steer vss 4f
Cw_bit_qb bit_qb vss 6f
.ends cp_tdc
