* bias_bm: beta-multiplier bias and V/R reference currents

.subckt bias_bm vdd vss en ib_vco ib_cml ib_buf ib_ldo ib_ref icp_ref

* enable inverter, minimum size
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* beta-multiplier core, K = 8, weak inversion at about 10 uA a branch
* The cascode on the K side holds its drain, because drain-induced barrier lowering there moves
* the current by about 40 %/V of supply otherwise.
XMp1 pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMp2 ng pg vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMn1 ng ng vss vss sg13_lv_nmos w=8u l=1u ng=2
XMn2 d2 ng src vss sg13_lv_nmos w=64u l=1u ng=16
XMc pg vcg d2 vss sg13_lv_nmos w=8u l=1u ng=2
XRs src vss vss rppd w=1u l=30u b=0
XCpg pg vdd cap_cmim w=20u l=20u

* start-up, pulls pg down until the core conducts
* The pull-up is a long weak device, so the core's ng easily holds st low.
XMs1 st enb vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
XMs2 st ng vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XMs3 pg st vss vss sg13_lv_nmos w=1u l=1u ng=1
XMs4 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* disable switches, minimum size
XMdp pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdn ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdx pgx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdo ob enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* V_x = I.R + Vgs, with the cascode gate bias on top
* The ratio of the resistor to the weak-inversion Vgs cancels the beta-multiplier's
* rise at slow against the Vgs fall, which leaves V_x at 0.30 V within about 1.5 %.
XMpx vcg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMcg vcg vcg vxr vss sg13_lv_nmos w=32u l=1u ng=8
XRx1 vxr vxm vss rppd w=1u l=20u b=0
XMnx vxm vxm vss vss sg13_lv_nmos w=32u l=0.5u ng=8
XCvx vxr vss cap_cmim w=30u l=30u

* V/R generator, forces V_x across R_x = 6 R_p segments (w = 2 um, 2.5 kohm each), 20 uA
* A second stage drives the diode at pgx, which keeps the PMOS pair out of triode
* when pgx sits high at fast.
XMt tail pg vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMa da vxr tail vdd sg13_lv_pmos w=8u l=2u ng=2
XMb ob fb tail vdd sg13_lv_pmos w=8u l=2u ng=2
XMla da da vss vss sg13_lv_nmos w=2u l=4u ng=1
XMlb ob da vss vss sg13_lv_nmos w=2u l=4u ng=1
XMg pgx ob vss vss sg13_lv_nmos w=2u l=2u ng=1
XMd pgx pgx vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMr fb pgx vdd vdd sg13_lv_pmos w=16u l=2u ng=8
XRr1 fb r1 vss rppd w=2u l=19u b=0
XRr2 r1 r2 vss rppd w=2u l=19u b=0
XRr3 r2 r3 vss rppd w=2u l=19u b=0
XRr4 r3 r4 vss rppd w=2u l=19u b=0
XRr5 r4 r5 vss rppd w=2u l=19u b=0
XRr6 r5 vss vss rppd w=2u l=19u b=0
XCc ob vss cap_cmim w=55u l=55u

* outputs in 10 uA units, 2 um long for output resistance
XMo1 ib_vco pg vdd vdd sg13_lv_pmos w=40u l=2u ng=20
XMo2 ib_cml pg vdd vdd sg13_lv_pmos w=40u l=2u ng=20
XMo3 ib_buf pg vdd vdd sg13_lv_pmos w=40u l=2u ng=20
XMo4 ib_ldo pgx vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMo5 ib_ref pgx vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMo6 icp_ref pgx vdd vdd sg13_lv_pmos w=40u l=2u ng=20

* gate lines along the mirror row, about 100 um each
Cwpg pg vss 20f
Cwpx pgx vss 20f

.ends bias_bm
