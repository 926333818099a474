* pfd: tristate NAND phase-frequency detector, rising edges active, delayed reset
.subckt pfd ref div en up upb dn dnb vdd vss

* input inverters, an edge on ref or div becomes a falling edge of ref_n or div_n
* The div inverter is kept weak on purpose: its extra delay cancels the up path's heavier pump load,
* so equal input edges give no net charge.
XMri_n ref_n ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMri_p ref_n ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMdi_n div_n div vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMdi_p div_n div vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* reference side
* ref_edge = nand(ref_n, up_n) holds the edge while up is asserted
XMr1_n1 ref_edge ref_n r1_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMr1_n2 r1_s up_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMr1_p1 ref_edge ref_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr1_p2 ref_edge up_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ref_armed and ref_hold, a latch that blocks a second up pulse until ref falls
XMr2_n1 ref_armed ref_edge r2_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMr2_n2 r2_s ref_hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMr2_p1 ref_armed ref_edge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr2_p2 ref_armed ref_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr3_n1 ref_hold ref_armed r3_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMr3_n2 r3_s reset_late_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMr3_p1 ref_hold ref_armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr3_p2 ref_hold reset_late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* up_n = nand(ref_edge, ref_armed, reset_late_n)
XMr4_n1 up_n ref_edge r4_s1 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMr4_n2 r4_s1 ref_armed r4_s2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMr4_n3 r4_s2 reset_late_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMr4_p1 up_n ref_edge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMr4_p2 up_n ref_armed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMr4_p3 up_n reset_late_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* divider side, a mirror image of the reference side
XMd1_n1 div_edge div_n d1_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd1_n2 d1_s dn_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd1_p1 div_edge div_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd1_p2 div_edge dn_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd2_n1 div_armed div_edge d2_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd2_n2 d2_s div_hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd2_p1 div_armed div_edge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd2_p2 div_armed div_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd3_n1 div_hold div_armed d3_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd3_n2 d3_s reset_late_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMd3_p1 div_hold div_armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd3_p2 div_hold reset_late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd4_n1 dn_n div_edge d4_s1 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMd4_n2 d4_s1 div_armed d4_s2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMd4_n3 d4_s2 reset_late_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMd4_p1 dn_n div_edge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMd4_p2 dn_n div_armed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMd4_p3 dn_n reset_late_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reset, both sides armed
* The edge inputs sit at the bottom of the stack, so ref or div arriving last fire it equally fast.
XMrs_n1 reset_n ref_armed rs_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrs_n2 rs_s1 div_armed rs_s2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrs_n3 rs_s2 ref_edge rs_s3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrs_n4 rs_s3 div_edge vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrs_p1 reset_n ref_edge vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrs_p2 reset_n ref_armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrs_p3 reset_n div_edge vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrs_p4 reset_n div_armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* reset delay, sets the minimum pulse against the dead zone
* With en low the first stage holds the reset, so neither pump can switch on. Its enable devices sit
* off the rising edge that starts a reset: a narrow PMOS in parallel, a wide NMOS below the stack.
XMdl1_n reset_mid reset_n dl1_s vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XMdl1_e dl1_s en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdl1_p reset_mid reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
XMdl1_q reset_mid en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMdl2_n reset_late_n reset_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdl2_p reset_late_n reset_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* output drivers, sized for the pump switch gates (up about 100 fF, dn about 30 fF)
* The pass gate stands in for the extra inverter of the other path, so up and upb cross together.
* up and upb fall fast and rise slowly, dn and dnb the reverse, so each steering pair crosses with both
* switches on and its steering node never floats.
XMua_n up_a up_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMua_p up_a up_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMus_n up_s up_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMus_p up_s up_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMut_n up_a vdd up_t vss sg13_lv_nmos w=2u l=0.13u ng=1
XMut_p up_a vss up_t vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMuo_n up up_s vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMuo_p up up_s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMub_n upb up_t vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMub_p upb up_t vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMda_n dn_a dn_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMda_p dn_a dn_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMds_n dn_s dn_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMds_p dn_s dn_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdt_n dn_a vdd dn_t vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdt_p dn_a vss dn_t vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdo_n dn dn_s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMdo_p dn dn_s vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMdb_n dnb dn_t vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMdb_p dnb dn_t vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* wiring, 0.2 fF/um: the late reset runs to both halves
Cw_reset_late reset_late_n vss 6f
.ends pfd
