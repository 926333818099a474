* cp_cancel: signed charge DAC on vp that cancels the modulator's known quantization phase
.subckt cp_cancel cxs cx5 cx4 cx3 cx2 cx1 cx0 clk icp2 icp1 icp0 icp_ref vp vdd vss

* 43 MOS, because the transistor loop runs pay for every PSP instance:
*   trimmed bias leg, PMOS mirror and sink diode   10
*   sink units and their bit switches             12
*   cascoded PMOS fold for the source sign          6
*   fold cascode bias                               2
*   sum switches                                    6
*   clk inverter                                    2
*   dump buffer                                     5
* There is one unit array, of NMOS sinks. A PMOS source array would need a PMOS switch on
* the complement of each bit (six inverters), since an NMOS switch with its source near vp
* cannot pass a PMOS unit's current at slow.

* trimmed leg, 4 fixed units and 4, 2, 1 switched by icp
* The PMOS diode runs at about cp_tdc's current per square, so the leg's drain follows the
* pump leg's over the corners. The fixed leg is 12 % narrow, which keeps the unit within 1 %
* of (4 + icp) steps from icp = 0 to 7; the units' output conductance would otherwise take
* about 4 % off the top trims.
XMtr_f bp icp_ref vss vss sg13_lv_nmos w=5.63u l=2u ng=4
XMtr_2 tr_2 icp_ref vss vss sg13_lv_nmos w=6.4u l=2u ng=4
XMtr_1 tr_1 icp_ref vss vss sg13_lv_nmos w=3.2u l=2u ng=2
XMtr_0 tr_0 icp_ref vss vss sg13_lv_nmos w=1.6u l=2u ng=1
XMts_2 bp icp2 tr_2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMts_1 bp icp1 tr_1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMts_0 bp icp0 tr_0 vss sg13_lv_nmos w=1u l=0.13u ng=1

* PMOS mirror 1:1.7 into the sink diode of 58 units
* Long devices, because the copy's drain sits up to 0.3 V below the diode's. The diode carries
* about twice the array's full scale, so that bn settles the bit kicks within 3 ns.
XMpd bp bp vdd vdd sg13_lv_pmos w=80u l=4u ng=20
XMpl bn bp vdd vdd sg13_lv_pmos w=136u l=4u ng=34
XMnd bn bn vss vss sg13_lv_nmos w=11.6u l=2u ng=58

* sink units, 1.03 uA at icp = 4 in DC; the window's edges add about 3 %
* W/L of 0.1 keeps them in strong inversion, where the drain voltage moves the current by 5 %
* over 0.3 V instead of 12 %. An off unit's drain floats to vss and is caught by nsum on the
* dump, outside the window.
XMu0 u0 bn vss vss sg13_lv_nmos w=0.2u l=2u m=1
XMu1 u1 bn vss vss sg13_lv_nmos w=0.2u l=2u m=2
XMu2 u2 bn vss vss sg13_lv_nmos w=0.2u l=2u m=4
XMu3 u3 bn vss vss sg13_lv_nmos w=0.2u l=2u m=8
XMu4 u4 bn vss vss sg13_lv_nmos w=0.2u l=2u m=16
XMu5 u5 bn vss vss sg13_lv_nmos w=0.2u l=2u m=32
XMb0 nsum cx0 u0 vss sg13_lv_nmos w=0.5u l=0.13u m=1
XMb1 nsum cx1 u1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
XMb2 nsum cx2 u2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
XMb3 nsum cx3 u3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
XMb4 nsum cx4 u4 vss sg13_lv_nmos w=0.5u l=0.13u m=16
XMb5 nsum cx5 u5 vss sg13_lv_nmos w=0.5u l=0.13u m=32

* fold, 1:1, with 16 units standing in both legs
* Short devices and the standing current let the fold's gate settle within the 3 ns between a bit
* change and the window; a slower fold let each cycle's code leak into the next cycle's charge
* (doc/failures/cancel-fold-memory.md). The output leg is 0.8 % wide to centre the source sign
* over the corners.
XMfd fd_s fg vdd vdd sg13_lv_pmos w=16u l=0.25u ng=4
XMfdc fg vg fd_s vdd sg13_lv_pmos w=24u l=0.25u ng=4
XMfo fo_s fg vdd vdd sg13_lv_pmos w=16.13u l=0.25u ng=4
XMfoc fo vg fo_s vdd sg13_lv_pmos w=24u l=0.25u ng=4
XMfs1 fg bn vss vss sg13_lv_nmos w=6.4u l=4u ng=16
XMfs2 fo bn vss vss sg13_lv_nmos w=6.72u l=4u ng=16

* fold cascode bias, 0.31 to 0.54 V
* The capacitor holds vg against the kicks of fo, which would otherwise move the two legs apart.
XMvgd vg vg vdd vdd sg13_lv_pmos w=2.8u l=1.4u ng=1
XMvgs vg icp_ref vss vss sg13_lv_nmos w=4.8u l=2u ng=1
XCvg vg vdd cap_cmim w=20u l=20u

* clk inverter
XMcb_n clkb clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMcb_p clkb clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* sign: the array to the fold's diode or to the output fo
XMsg fg cxs nsum vdd sg13_lv_pmos w=20u l=0.13u ng=10
XMsx fo cxs nsum vss sg13_lv_nmos w=8u l=0.13u ng=4

* window: fo to vp while clk is low, to the dump while it is high
* Both signs pass the same transmission gates, so both see the same window. The dump gate is
* the wider one, so that fo sits at about the same voltage on either side of the window edges
* even though the dump buffer gives way under the array's current.
XMwp vp clk fo vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMwn vp clkb fo vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdn dump clk fo vss sg13_lv_nmos w=4u l=0.13u ng=2
XMdp dump clkb fo vdd sg13_lv_pmos w=8u l=0.13u ng=4

* dump buffer, holds the dump at vp; 100 uA tail for the 50 uA of a full code at icp = 7
* The input pair is small because its gate capacitance hangs on vp.
XMbu_1 bu_load vp bu_tail vss sg13_lv_nmos w=2u l=0.5u ng=1
XMbu_2 dump dump bu_tail vss sg13_lv_nmos w=2u l=0.5u ng=1
XMbu_3 bu_load bu_load vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMbu_4 dump bu_load vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMbu_t bu_tail icp_ref vss vss sg13_lv_nmos w=32u l=2u ng=8
XCdump dump vss cap_cmim w=18u l=18u

* wiring, 0.2 fF/um
Cw_nsum nsum vss 12f
Cw_fo fo vss 6f
Cw_dump dump vss 12f
.ends cp_cancel
