* cml23: first 2/3 cell of the divider, CML at vreg with a CMOS interface

.subckt cml23 in_p in_n modin p out modout vreg vdd vss ib

* clock coupling
* The tank sits at 1.0 V, too high for the clock pair, so it is AC-coupled and
* re-biased at the diode's voltage. MIM bottom plates face the tank.
xcp ckp in_p cap_cmim w=12u l=12u
xcn ckn in_n cap_cmim w=12u l=12u
xrbp ckp ib vss rppd w=0.5u l=40u b=0
xrbn ckn ib vss rppd w=0.5u l=40u b=0
* bottom-plate parasitic and clock lines to the four latches
cbp in_p vss 20f
cbn in_n vss 20f
cwp ckp vss 8f
cwn ckn vss 8f

* bias: the clock pairs are the tails, mirrored 4:1 from this diode at the clock's crossing
xmd ib ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference halfway down the swing, for the single-ended inputs
xrref vreg vref vss rppd w=1u l=18u b=0
xmref vref ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcref vref vss cap_cmim w=10u l=10u

* state A, master: a1 = not (QA or QB)
xra1p vreg a1p vss rppd w=1u l=5u b=0
xra1n vreg a1n vss rppd w=1u l=5u b=0
xma1t sa1t ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xma1a a1p qap sa1t vss sg13_lv_nmos w=4u l=0.13u ng=2
xma1b a1p qbp sa1t vss sg13_lv_nmos w=4u l=0.13u ng=2
xma1r a1n vref sa1t vss sg13_lv_nmos w=4u l=0.13u ng=2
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

* state B, master: b1 = QA and modin and p
* The force device sees a full CMOS level, so it wins over qap without a stack.
xrb1p vreg b1p vss rppd w=1u l=5u b=0
xrb1n vreg b1n vss rppd w=1u l=5u b=0
xmb1t sb1t ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1a b1n qap sb1t vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1r b1p vref sb1t vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1f b1p swallow_n sb1t vss sg13_lv_nmos w=8u l=0.13u ng=4
xmb1h sb1h ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1hp b1p b1n sb1h vss sg13_lv_nmos w=4u l=0.13u ng=2
xmb1hn b1n b1p sb1h vss sg13_lv_nmos w=4u l=0.13u ng=2

* state B, slave
xrqbp vreg qbp vss rppd w=1u l=5u b=0
xrqbn vreg qbn vss rppd w=1u l=5u b=0
xmqbt sqbt ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbp qbn b1p sqbt vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbn qbp b1n sqbt vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbh sqbh ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbhp qbp qbn sqbh vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqbhn qbn qbp sqbh vss sg13_lv_nmos w=4u l=0.13u ng=2

* swallow enable, CMOS
xmsp1 swallow_n modin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsp2 swallow_n p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsn1 swallow_n modin sn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsn2 sn p vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* CML to CMOS: pseudo-differential pair into a PMOS mirror, then two inverters
* The low CML level sits near threshold, so the pair needs no tail.
xmcm cm qan vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmcd cm cm vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmcp cv cm vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmcn cv qap vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmi1p qa cv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n qa cv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p out qa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmi2n out qa vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* modout: modin retimed by out, TSPC
xmf1c f1 out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmf1p fx modin f1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmf1n fx modin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmf2p fy out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmf2a fy fx f2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmf2c f2 out vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmf3p fq fy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmf3c fq out f3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmf3a f3 fy vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmfop modout fq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmfon modout fq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends cml23
