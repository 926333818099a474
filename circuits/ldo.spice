* ldo: 1.0 V regulator for the oscillator core and the CML divider cell

.subckt ldo vdd vss en ib vout

* enable
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdg gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMdr vm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference, I.R + Vgs, 0.50 V
XRl ib vm vss rppd w=1u l=60u b=0
XMr vm vm vss vss sg13_lv_nmos w=4u l=1u ng=1

* reference filter, pole near 90 kHz
* The capacitor returns to vm rather than vss, so ib only has to charge it by the I.R part at start-up.
XRf ib vf vss rppd w=0.5u l=97u b=0
XCf vf vm cap_cmim w=70u l=70u m=5

* start-up bypass of the filter for about 1.6 us after en rises
XRd en dly vss rppd w=0.5u l=385u b=0
XCd dly vss cap_cmim w=90u l=90u
XMbp byp dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn byp dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsw ib byp vf vss sg13_lv_nmos w=2u l=0.13u ng=1

* error amplifier
XMt tail vm vss vss sg13_lv_nmos w=64u l=1u ng=16
XMa gate vf tail vss sg13_lv_nmos w=80u l=2u ng=16
XMb da fb tail vss sg13_lv_nmos w=80u l=2u ng=16
XMla da da vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMlb gate da vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* pass device
XMp vout gate vdd vdd sg13_lv_pmos w=2000u l=0.13u ng=200

* feedback divider, 2:1, 25 uA for low noise
XRt vout fb vss rppd w=1u l=77u b=0
XRb fb vss vss rppd w=1u l=77u b=0
XCff vout fb cap_cmim w=63u l=63u

* output capacitor with a series resistor
* The series resistor adds a zero near the output pole, which keeps the loop stable at fast
* with a bandwidth high enough for the supply rejection at slow.
XCo co vss cap_cmim w=70u l=70u m=7
XResr vout co vss rppd w=5u l=2u b=0
XCo2 vout vss cap_cmim w=58u l=58u

.ends ldo
