* vref: quiet references for the DAC ladder, the proportional path, the comparator and the varactor gates

.subckt vref vdd vss en ib vrefdac vcm vvar vth

* enable and disable switches, minimum size
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdm vm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdgn gn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdgp gp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdp gsrc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reference, I.R + Vgs, 0.60 V
XRv ib vm vss rppd w=1u l=103.3u b=0
XMv vm vm vss vss sg13_lv_nmos w=4u l=1u ng=1

* reference filter, 480 kohm and 7.4 pF, pole near 45 kHz
* ib alone charges the capacitor during the bypass, so the pole is set by a long resistor.
XRf ib vf vss rppd w=0.5u l=934u b=0
XCf vf vss cap_cmim w=70u l=70u

* comparator threshold, 240 kohm and 15 pF from ib, pole near 45 kHz
* The capacitor takes the StrongARM's kickback (about 0.3 mV). The series switch opens the branch
* while the bypass holds vth at vcm, so it takes none of ib's charging current.
XRth ib thf vss rppd w=0.5u l=467u b=0
XMsth thf bypb vth vss sg13_lv_nmos w=1u l=0.13u ng=1
XCth vth vss cap_cmim w=70u l=70u m=2

* start-up bypass of the filters, 200 kohm and 20 pF, ends about 2.5 us after en rises
XRd en dly vss rppd w=0.5u l=385u b=0
XCd dly vss cap_cmim w=115u l=115u
XMbp byp dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn byp dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsw ib byp vf vss sg13_lv_nmos w=2u l=0.13u ng=1
XMbtn vcm byp vth vss sg13_lv_nmos w=2u l=0.13u ng=1
XMbtp vcm bypb vth vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMbp2 bypb byp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn2 bypb byp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* vcm return: symmetric OTA driving a class-AB follower pair
* A follower's output is 1/gm at best, so the pair runs at 1.25 mA at slow for gm_n + gm_p near
* 45 mS (22 ohm). The OTA only takes out the low-frequency error. Either side can carry several
* times the quiescent current, so the pump's 0.69 mA at icp = 7 stays in regulation.

* OTA, 10 uA a side, loads mirrored 2:1 into the gate pair
* Mirrors are 1 um long for poles well above the loop's 1 to 3 MHz crossover, and wide to leave the
* output source and sink about 50 mV of headroom at slow, where gn sits 0.24 V under vdd.
XMt1 t1 vm vss vss sg13_lv_nmos w=8u l=1u ng=2
XMa1 da vf t1 vss sg13_lv_nmos w=60u l=3u ng=12
XMb1 db vcm t1 vss sg13_lv_nmos w=60u l=3u ng=12
XMla da da vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMlb db db vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMoa gn da vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=2
XMob nb db vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMnb nb nb vss vss sg13_lv_nmos w=8u l=1u ng=1
XMno gp nb vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2

* Replica stack, about 20 uA. The pair runs at about 75 times its current, 60 by size and the rest
* from the followers' larger drain voltage.
XMrn gn gn rep vss sg13_lv_nmos w=20u l=0.3u ng=1
XMrp gp gp rep rep sg13_lv_pmos w=40u l=0.2u ng=4

* Gate bypass, 15 pF each. It holds the gates still against the followers' Cgs, so the output
* stays at 1/gm up to 20 MHz instead of rising towards the OTA's output resistance.
XCgn gn vss cap_cmim w=70u l=70u m=2
XCgp gp vss cap_cmim w=70u l=70u m=2

* follower pair, 1.25 to 1.6 mA
* The NMOS is 0.3 um long because the halo raises its threshold at minimum length, and gn must stay
* 0.24 V under vdd at slow. PMOS fingers are 10 um, wider ones read a higher threshold. The PMOS
* body is on its source to keep gp clear of vss.
XMon vdd gn vcm vss sg13_lv_nmos w=1200u l=0.3u ng=60
XMop vss gp vcm vcm sg13_lv_pmos w=2400u l=0.2u ng=240

* vcm bypass, 37 pF
XCcm vcm vss cap_cmim w=70u l=70u m=5

* vrefdac regulator
* The ladder draws 0 to 101 uA from vrefdac, a different current at every code, so the output must
* hold near its DC impedance up to about 30 MHz. A PMOS source supplies a fixed current into the
* regulated node vr, and a flipped follower with an NMOS shunt sinks what the ladder leaves. The OTA
* only moves the follower's gate, so the fast loop never passes through it.

* OTA, 10 uA a side, inputs crossed because the follower does not invert
XMt2 t2 vm vss vss sg13_lv_nmos w=8u l=1u ng=2
XMa2 gf fb t2 vss sg13_lv_nmos w=60u l=3u ng=12
XMb2 d2 vf t2 vss sg13_lv_nmos w=60u l=3u ng=12
XMla2 d2 d2 vdd vdd sg13_lv_pmos w=16u l=4u ng=4
XMlb2 gf d2 vdd vdd sg13_lv_pmos w=16u l=4u ng=4

* follower gate, 15 pF, keeps the OTA loop well below the shunt loop
XCgf gf vss cap_cmim w=70u l=70u m=2

* flipped follower and its sink, about 240 uA
* The follower is wide for about 3.7 mA/V and 0.5 um long for its output resistance, and the sink is
* cascoded from ib, so the shunt's gate node has a high resistance. The follower's Vsg leaves gf high
* enough to keep the OTA's pair in saturation at every corner.
XMf gs gf vr vr sg13_lv_pmos w=300u l=0.5u ng=30
XMc gs ib sk vss sg13_lv_nmos w=40u l=0.3u ng=4
XMk sk vm vss vss sg13_lv_nmos w=120u l=2u ng=12

* shunt, 0.35 to 0.7 mA, minimum length for a light gate node
XMs vr gs vss vss sg13_lv_nmos w=60u l=0.13u ng=12

* Source, 0.79 mA at tt and 0.64 mA at slow, where it runs in triode at 0.15 V headroom. It covers the
* follower, the divider and the ladder's largest current with the shunt still at 0.35 mA.
XMqn gsrc vm vss vss sg13_lv_nmos w=4u l=1u ng=1
XMqd gsrc gsrc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMp vr gsrc vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32

* feedback divider, 1.0 V to 0.6 V, 10 uA, bypassed above about 1 MHz
XRt vr fb vss rppd w=1u l=150.9u b=0
XRb fb vss vss rppd w=1u l=232u b=0
XCff vr fb cap_cmim w=63u l=63u

* Bypass, 74 pF through 5.8 ohm. The resistor damps the shunt loop's resonance with the capacitor,
* near 100 MHz at slow.
XCrd crd vss cap_cmim w=70u l=70u m=10
XRrd vr crd vss rppd w=45u l=1u b=0

* Output resistor, 5 ohm. Without it the impedance climbs from 0.1 ohm at 10 kHz in a slope that
* three real poles cannot follow, and the model's fit of the reference fails. The floor it adds is
* static (0.5 mV at the ladder's 101 uA), so it goes into the DAC's levels and not into the code steps.
XRo vr vrefdac vss rppd w=52u l=1u b=0

* vvar, filtered copy of vrefdac, 200 kohm and 22 pF, pole near 35 kHz
XRvv vrefdac vvar vss rppd w=0.5u l=389u b=0
XCvv vvar vss cap_cmim w=70u l=70u m=3
XMsv vvar bypb vrefdac vdd sg13_lv_pmos w=4u l=0.13u ng=1

* gate lines to the follower pair, about 100 um
Cwgn gn vss 20f
Cwgp gp vss 20f

.ends vref
