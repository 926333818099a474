* vref: quiet references for the DAC ladder, the proportional path and the varactor gates

.subckt vref vdd vss en ib vrefdac vcm vvar

* enable and disable switches, minimum size
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdm vm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMds gsf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdp gpass en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reference, I.R + Vgs, 0.60 V
XRv ib vm vss rppd w=1u l=103.3u b=0
XMv vm vm vss vss sg13_lv_nmos w=4u l=1u ng=1

* reference filter, 480 kohm and 7.4 pF, pole near 45 kHz
* ib alone charges the capacitor during the bypass, so the pole is set by a long resistor.
XRf ib vf vss rppd w=0.5u l=934u b=0
XCf vf vss cap_cmim w=70u l=70u

* start-up bypass of both filters, 200 kohm and 20 pF, ends about 2.5 us after en rises
XRd en dly vss rppd w=0.5u l=385u b=0
XCd dly vss cap_cmim w=115u l=115u
XMbp byp dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn byp dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsw ib byp vf vss sg13_lv_nmos w=2u l=0.13u ng=1
XMbp2 bypb byp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn2 bypb byp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* vcm buffer, amplifier and source follower
* The 3 um pair and 4 um loads give the gain, the follower sinks 40 uA for the R_p return.
XMt1 t1 vm vss vss sg13_lv_nmos w=8u l=1u ng=2
XMa1 d1 vf t1 vss sg13_lv_nmos w=60u l=3u ng=12
XMb1 gsf vcm t1 vss sg13_lv_nmos w=60u l=3u ng=12
XMla1 d1 d1 vdd vdd sg13_lv_pmos w=32u l=4u ng=8
XMlb1 gsf d1 vdd vdd sg13_lv_pmos w=32u l=4u ng=8
XCc1 gsf vss cap_cmim w=70u l=70u m=2
XMsf vdd gsf vcm vss sg13_lv_nmos w=40u l=0.3u ng=8
XMsk vcm vm vss vss sg13_lv_nmos w=16u l=1u ng=4

* vcm bypass, 37 pF
XCcm vcm vss cap_cmim w=70u l=70u m=5

* vrefdac regulator, amplifier and PMOS pass, Miller compensated
* The pass is sized for 0.55 mA at 0.14 V headroom at slow.
XMt2 t2 vm vss vss sg13_lv_nmos w=8u l=1u ng=2
XMa2 gpass vf t2 vss sg13_lv_nmos w=60u l=3u ng=12
XMb2 d2 fb t2 vss sg13_lv_nmos w=60u l=3u ng=12
XMla2 d2 d2 vdd vdd sg13_lv_pmos w=16u l=4u ng=4
XMlb2 gpass d2 vdd vdd sg13_lv_pmos w=16u l=4u ng=4
XMp vrefdac gpass vdd vdd sg13_lv_pmos w=256u l=0.13u ng=32
XCc2 vrefdac gpass cap_cmim w=70u l=70u

* feedback divider, 1.0 V to 0.6 V, 10 uA, bypassed above about 1 MHz
XRt vrefdac fb vss rppd w=1u l=149.5u b=0
XRb fb vss vss rppd w=1u l=232u b=0
XCff vrefdac fb cap_cmim w=63u l=63u

* Bleeder, 2.5 kohm, about 0.4 mA. Faster than the amplifier the pass acts as a diode, and the
* ladder draws about 13 uA more a code near mid-scale, so with the pass at 0.15 mA a 3-code step
* pulled vrefdac down 32 mV for 200 ns at slow, more than the step itself moved vfine. At 0.55 mA
* the same step moves vrefdac 6 mV.
XRbl vrefdac vss vss rppd w=2u l=19.2u b=0

* vrefdac bypass, 37 pF against the ladder's code steps
XCrd vrefdac vss cap_cmim w=70u l=70u m=5

* vvar, filtered copy of vrefdac, 200 kohm and 22 pF, pole near 35 kHz
XRvv vrefdac vvar vss rppd w=0.5u l=389u b=0
XCvv vvar vss cap_cmim w=70u l=70u m=3
XMsv vvar bypb vrefdac vdd sg13_lv_pmos w=4u l=0.13u ng=1

* follower gate line, about 100 um
Cwg gsf vss 20f

.ends vref
