* beh_cp_tdc: both pumps, integrator, comparator on the falling clock edge and one-bit feedback
.subckt beh_cp_tdc up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk bit vth vdd vss
+ params: cint=250f

* pin loads
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f
cicp2 icp2 vss 3f
cicp1 icp1 vss 3f
cicp0 icp0 vss 3f
cclk clk vss 10f

* reference diode, 0.5 V at 50 uA, and every current scales with it
rref icp_ref vss 10k

* proportional pump, 0.5 mA x (4 + icp)/8
bpump vss vp i={v(icp_ref)*1m*(4 + 4*(0.5+0.5*tanh(15*(v(icp2)/v(vdd)-0.5)))
+ + 2*(0.5+0.5*tanh(15*(v(icp1)/v(vdd)-0.5))) + (0.5+0.5*tanh(15*(v(icp0)/v(vdd)-0.5))))/8
+ * (tanh(15*(v(up)/v(vdd)-0.5)) - tanh(15*(v(dn)/v(vdd)-0.5)))/2}

* TDC pump, 100 uA, and the feedback, 16 fC over the high clock phase
btdc vss vint i={v(icp_ref)*0.2m*(tanh(15*(v(up)/v(vdd)-0.5)) - tanh(15*(v(dn)/v(vdd)-0.5)))/2
+ - v(icp_ref)*9.6u*(0.5+0.5*tanh(15*(v(clk)/v(vdd)-0.5)))*tanh(15*(v(bit_drive)/v(vdd)-0.5))}
cint vint vss {cint}
rint vint vth 1g

* The integrator saturates at the rails. Without this a clock held mid-rail in the operating
* point drives the feedback current into the 1 Gohm and vint starts at 100 kV.
bclamp vint vss i={1m*(max(v(vint)-v(vdd),0) + min(v(vint),0))}

* comparator, decided on the falling edge of clk and held for a cycle
bcompare compare vss v={v(vdd)*(0.5+0.5*tanh((v(vint)-v(vth))/1m))}
abridge_in [compare clk] [dcompare dclk] beh_cp_tdc_in
ainvert dclk dclk_n beh_cp_tdc_invert
alatch dcompare dclk_n null null dbit null beh_cp_tdc_latch
abridge_out [dbit] [bit_drive] beh_cp_tdc_out
rbit bit_drive bit 300

.model beh_cp_tdc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model beh_cp_tdc_invert d_inverter(rise_delay=10p fall_delay=10p)
.model beh_cp_tdc_latch d_dff(clk_delay=100p)
.model beh_cp_tdc_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends beh_cp_tdc
