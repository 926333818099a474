* ldo: 1.0 V regulator for the oscillator core and the CML divider cell

.subckt ldo vdd vss en ib vout

* enable and disable switches, minimum size
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdg gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMdr vm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference, I.R + Vgs at ib, 0.50 V
XRl ib vm vss rppd w=1u l=59u b=0
XMr vm vm vss vss sg13_lv_nmos w=4u l=1u ng=1

* reference filter, 150 kohm and 37 pF, pole near 30 kHz
XRf ib vf vss rppd w=0.5u l=292u b=0
XCf vf vss cap_cmim w=70u l=70u m=5

* start-up timer, 200 kohm and 12 pF, bypass ends about 1.4 us after en rises
XRd en dly vss rppd w=0.5u l=385u b=0
XCd dly vss cap_cmim w=90u l=90u
XMbp byp dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn byp dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* start-up replica of the reference at 4 ib, scaled 4x, drives vf during the bypass
* ib alone would need about 2 us to charge the filter capacitor. The replica is switched off
* afterwards, because its mirror follows the supply through the drain of XMm.
XMm pm vm vss vss sg13_lv_nmos w=16u l=1u ng=4
XMs pd byp pm vss sg13_lv_nmos w=4u l=0.13u ng=1
XMpd pd pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMpu pd byp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpm vrr pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XRl2 vrr vnr vss rppd w=1u l=13.4u b=0
XMr2 vnr vnr vss vss sg13_lv_nmos w=16u l=1u ng=4
XMsw vrr byp vf vss sg13_lv_nmos w=2u l=0.13u ng=1

* error amplifier, 160 uA tail for bandwidth, 2 um pair for gain
XMt tail vm vss vss sg13_lv_nmos w=64u l=1u ng=16
XMa gate vf tail vss sg13_lv_nmos w=80u l=2u ng=16
XMb da fb tail vss sg13_lv_nmos w=80u l=2u ng=16
XMla da da vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMlb gate da vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* pass device
* It is 2 mm wide so that 7 mA still flows at 0.14 V headroom at slow with the gain needed
* for the supply rejection there.
XMp vout gate vdd vdd sg13_lv_pmos w=2000u l=0.13u ng=200

* feedback divider, 2:1, 25 uA for low noise, bypassed above about 1 MHz
XRt vout fb vss rppd w=1u l=77u b=0
XRb fb vss vss rppd w=1u l=77u b=0
XCff vout fb cap_cmim w=63u l=63u

* output capacitor with a series resistor
* The series resistor adds a zero near the output pole, which keeps the loop stable at fast
* with a bandwidth high enough for the supply rejection at slow.
XCo co vss cap_cmim w=70u l=70u m=7
XResr vout co vss rppd w=5u l=2u b=0
XCo2 vout vss cap_cmim w=58u l=58u

* gate line along the pass device, about 300 um
Cwg gate vss 60f

.ends ldo
