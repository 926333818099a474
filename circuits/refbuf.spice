* refbuf: reference clock receiver, 150 MHz sine in, CMOS clock out

.subckt refbuf ref_in clk_ref vdd vss
* input coupling, 1 pF, top plate on the gate side
XCin bias ref_in cap_cmim w=26u l=26u

* self-biased input stage, 50k feedback
XN1 out1 bias vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XP1 out1 bias vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XRfb out1 bias vss rppd w=0.5u l=97u b=0

* squaring stages
XN2 out2 out1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP2 out2 out1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN3 out3 out2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP3 out3 out2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* output driver, sized for about 60 ps edges into 40 fF
XN4 clk_ref out3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XP4 clk_ref out3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
.ends refbuf
