* tspc23: 2/3 cell of the divider, true single-phase clock logic at vdd

.subckt tspc23 clk modin p out modout vdd vss

* state A: next qa = not (qa or (modout and p))
* The clock device sits next to xa in the three-high stack, so that a clock held high
* isolates xa from the stack's stored charge. 1.5 um keeps the stack's pull-up at 2.35 GHz.
xa1m a1 modout vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xa1p a1 p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xa1q a2 qa a1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xa1c xa clk a2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xa1nq xa qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa1nm xa modout a3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xa1np a3 p vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xa2p ya clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2x ya xa a4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa2c a4 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xa3p qa ya vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xa3c qa clk a5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa3y a5 ya vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output, sized for the next cell's clock (about 12 fF)
xaop out qa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xaon out qa vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* end of cycle: next modout = qa and modin, 1 um as the stages of state A
xm1q m1 qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1m m1 modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1c xm clk m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1nq xm qa m2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm1nm m2 modin vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2p ym clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm2x ym xm m3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2c m3 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm3p qm ym vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm3c qm clk m4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm3y m4 ym vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* modout, sized for the previous cell's modin gates and 4 fF of wire
xmop modout qm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmon modout qm vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1

.ends tspc23
