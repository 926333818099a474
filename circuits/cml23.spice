* cml23: first 2/3 cell of the divider, CML at vreg with a CMOS interface

.subckt cml23 in_p in_n modin p out modout vreg vdd vss ib

* clock coupling
* The tank's 1.0 V common mode leaves no headroom under the latches, so the clock is
* AC-coupled and re-biased at the diode's voltage. The MIM bottom plates face the tank.
xcp ckp in_p cap_cmim w=12u l=12u
xcn ckn in_n cap_cmim w=12u l=12u
xrbp ckp ib vss rppd w=0.5u l=40u b=0
xrbn ckn ib vss rppd w=0.5u l=40u b=0

* bottom plates, and the clock lines to the four latches (about 40 um)
cbp in_p vss 20f
cbn in_n vss 20f
cwp ckp vss 8f
cwn ckn vss 8f

* bias
* The clock transistors are the latch tails, with no mirror under them, because three
* devices do not fit in 1.0 V. At the clock's crossing each one carries 4 x ib.
xmd ib ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* state A, master: a1 = not (QA or QB)
* Every latch has 4 um devices and 1.4 kohm loads: about 0.7 V of differential swing and
* enough loop gain to regenerate at 6 GHz in the slow corner.
* QA and QB are never high together. In the swallow cycle the 12 um qbp device outweighs
* qan 3:1 and holds a1 low, where it already is, so no reference level is needed.
xra1p vreg a1p vss rppd w=1u l=5u b=0
xra1n vreg a1n vss rppd w=1u l=5u b=0
xma1t sa1t ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xma1p a1p qap sa1t vss sg13_lv_nmos w=4u l=0.13u ng=2
xma1b a1p qbp sa1t vss sg13_lv_nmos w=12u l=0.13u ng=6
xma1n a1n qan sa1t vss sg13_lv_nmos w=4u l=0.13u ng=2
xma1h sa1h ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xma1hp a1p a1n sa1h vss sg13_lv_nmos w=4u l=0.13u ng=2
xma1hn a1n a1p sa1h vss sg13_lv_nmos w=4u l=0.13u ng=2

* state A, slave
xrqap vreg qap vss rppd w=1u l=5u b=0
xrqan vreg qan vss rppd w=1u l=5u b=0
xmqat sqat ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqap qan a1p sqat vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqan qap a1n sqat vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqah sqah ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqahp qap qan sqah vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqahn qan qap sqah vss sg13_lv_nmos w=4u l=0.13u ng=2

* state B, master: b1 = QA and p
* The force device is twice as wide as the data devices and sees a full CMOS level,
* so it wins over qap without a third stacked level.
xrb1p vreg b1p vss rppd w=1u l=5u b=0
xrb1n vreg b1n vss rppd w=1u l=5u b=0
xmb1t sb1t ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1p b1n qap sb1t vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1n b1p qan sb1t vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1f b1p p_n sb1t vss sg13_lv_nmos w=8u l=0.13u ng=4
xmb1h sb1h ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1hp b1p b1n sb1h vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1hn b1n b1p sb1h vss sg13_lv_nmos w=4u l=0.13u ng=2

* state B, slave: QB = b1 and modin
* modin is taken when this slave closes, half an input period after the master, which
* centres the sample in modin's window at every corner.
xrqbp vreg qbp vss rppd w=1u l=5u b=0
xrqbn vreg qbn vss rppd w=1u l=5u b=0
xmqbt sqbt ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbp qbn b1p sqbt vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbn qbp b1n sqbt vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbf qbp modin_n sqbt vss sg13_lv_nmos w=8u l=0.13u ng=4
xmqbh sqbh ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbhp qbp qbn sqbh vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbhn qbn qbp sqbh vss sg13_lv_nmos w=4u l=0.13u ng=2

* CMOS inputs, inverted for the force devices
* modin goes through three inverters. The extra two delay it by about 45 ps (fast) to
* 90 ps (slow), which balances its setup at slow, 4.7 GHz against its hold at fast, 3.9 GHz.
xmpip p_n p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpin p_n p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmm1p modin_1 modin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmm1n modin_1 modin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmm2p modin_2 modin_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmm2n modin_2 modin_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmm3p modin_n modin_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmm3n modin_n modin_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CML to CMOS, from the master so that out leads QA by half an input period
* The low CML level sits near threshold, so the pseudo-differential pair needs no tail.
* It draws about 0.15 mA, and the inverters drive the next cell's clock at a fan-out of two.
xmcn diode_p a1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmcd diode_p diode_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcp level diode_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcl level a1p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi1p level_n level vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmi1n level_n level vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi2p out level_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmi2n out level_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* modout: modin retimed by out (TSPC), driving 20 fF of PFD and logic
* The flip-flop has its own clock inverter, so that the next cell's state-dependent
* clock load does not move the clk_div edge.
xmrp retime level_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmrn retime level_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmf1p f1 modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmf1c fx retime f1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmf1n fx modin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmf2p fy retime vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmf2a fy fx f2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmf2c f2 retime vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmf3p fq fy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmf3c fq retime f3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmf3a f3 fy vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmfop modout fq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmfon modout fq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends cml23
