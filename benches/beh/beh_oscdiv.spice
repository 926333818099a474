* beh_oscdiv: oscillator and divider chain in the phase domain, for the vco and the four 2/3 cells
.subckt beh_oscdiv tank_p tank_n vss band3 band2 band1 band0 vfine vprop vvar ib en
+ p3 p2 p1 p0 clk_div vreg vdd ib_cml
+ params: div_p_start=12 div_phase0=0

* pin loads
cfine vfine vss 0.2p
cprop vprop vss 0.15p
cband3 band3 vss 5f
cband2 band2 vss 5f
cband1 band1 vss 5f
cband0 band0 vss 5f
cp3 p3 vss 5f
cp2 p2 vss 5f
cp1 p1 vss 5f
cp0 p0 vss 5f
rib ib vss 10k
ribcml ib_cml vss 10k
rtank_p tank_p vreg 10k
rtank_n tank_n vreg 10k
rvvar vvar vss 1g
ren en vss 1g

* oscillator frequency in GHz
bfreq fosc vss v={(osc_f0 + osc_kfine*(v(vfine)-osc_vfine0) + osc_kfine2*(v(vfine)-osc_vfine0)**2
+ + osc_kprop*(v(vprop)-osc_vprop0) + osc_kpush*(v(vreg)-1.0)
+ + osc_band_step*(8*(0.5+0.5*tanh(20*(v(band3)/v(vdd)-0.5))) + 4*(0.5+0.5*tanh(20*(v(band2)/v(vdd)-0.5)))
+ + 2*(0.5+0.5*tanh(20*(v(band1)/v(vdd)-0.5))) + (0.5+0.5*tanh(20*(v(band0)/v(vdd)-0.5))) - osc_band0))/1e9}

* The d_osc below takes each half period from the frequency at 3/4 of that half. A first-order
* all-pass delays the frequency by a quarter half period, so the half period uses its mid value.
rlead fosc flead 1k
clead flead vss {div_nominal/(16*osc_f0)/1k}
bctl ctl vss v={(2*v(flead) - v(fosc))/(16 + 8*v(n3) + 4*v(n2) + 2*v(n1) + v(n0))}

* P taken at each divider edge
abridge_p [p3 p2 p1 p0] [dp3 dp2 dp1 dp0] beh_oscdiv_in
alatch3 dp3 dosc null null dq3 null beh_oscdiv_latch3
alatch2 dp2 dosc null null dq2 null beh_oscdiv_latch2
alatch1 dp1 dosc null null dq1 null beh_oscdiv_latch1
alatch0 dp0 dosc null null dq0 null beh_oscdiv_latch0
abridge_n [dq3 dq2 dq1 dq0] [n3 n2 n1 n0] beh_oscdiv_count

* divided oscillator, divider delay and output
aosc ctl dosc beh_oscdiv_vco
adelay dosc ddiv beh_oscdiv_delay
abridge_out [ddiv] [clk_div_drive] beh_oscdiv_out
rout clk_div_drive clk_div 200

.model beh_oscdiv_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model beh_oscdiv_latch3 d_dff(clk_delay=1p ic={floor(div_p_start/8)-2*floor(div_p_start/16)})
.model beh_oscdiv_latch2 d_dff(clk_delay=1p ic={floor(div_p_start/4)-2*floor(div_p_start/8)})
.model beh_oscdiv_latch1 d_dff(clk_delay=1p ic={floor(div_p_start/2)-2*floor(div_p_start/4)})
.model beh_oscdiv_latch0 d_dff(clk_delay=1p ic={div_p_start-2*floor(div_p_start/2)})
.model beh_oscdiv_count dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model beh_oscdiv_vco d_osc(cntl_array=[0.1 0.2] freq_array=[1e8 2e8] duty_cycle=0.5 init_phase={div_phase0})
.model beh_oscdiv_delay d_buffer(rise_delay={div_delay} fall_delay={div_delay})
.model beh_oscdiv_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends beh_oscdiv
