* loop_logic: the co-simulated logic between the loop's clock, bit and control pins
* The d_cosim model jc_logic, with its presets in sim_args, comes from each run's presets. word_new
* is a probe for the bench, high once the modulator divides by the new word.
.subckt loop_logic clk_ref clk_div bit d7 d6 d5 d4 d3 d2 d1 d0 p3 p2 p1 p0
+ band3 band2 band1 band0 icp2 icp1 icp0 word_new cxs cx5 cx4 cx3 cx2 cx1 cx0 en_pump

abridge_in [clk_ref clk_div bit] [dclk_ref dclk_div dbit] loop_logic_in
alogic [dclk_ref dclk_div dbit] [den_pump dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dp3 dp2 dp1 dp0
+ dband3 dband2 dband1 dband0 dicp2 dicp1 dicp0 dword_new dcxs dcx5 dcx4 dcx3 dcx2 dcx1 dcx0] jc_logic
abridge_out [den_pump dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dp3 dp2 dp1 dp0 dband3 dband2 dband1 dband0
+ dicp2 dicp1 dicp0 dword_new dcxs dcx5 dcx4 dcx3 dcx2 dcx1 dcx0] [en_pumpx d7x d6x d5x d4x d3x d2x d1x d0x p3x p2x p1x
+ p0x band3x band2x band1x band0x icp2x icp1x icp0x word_new cxsx cx5x cx4x cx3x cx2x cx1x cx0x] loop_logic_out
.model loop_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model loop_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* standard-cell output resistance
rd7 d7x d7 1k
rd6 d6x d6 1k
rd5 d5x d5 1k
rd4 d4x d4 1k
rd3 d3x d3 1k
rd2 d2x d2 1k
rd1 d1x d1 1k
rd0 d0x d0 1k
rp3 p3x p3 1k
rp2 p2x p2 1k
rp1 p1x p1 1k
rp0 p0x p0 1k
rband3 band3x band3 1k
rband2 band2x band2 1k
rband1 band1x band1 1k
rband0 band0x band0 1k
ricp2 icp2x icp2 1k
ricp1 icp1x icp1 1k
ricp0 icp0x icp0 1k
rcxs cxsx cxs 1k
rcx5 cx5x cx5 1k
rcx4 cx4x cx4 1k
rcx3 cx3x cx3 1k
rcx2 cx2x cx2 1k
rcx1 cx1x cx1 1k
rcx0 cx0x cx0 1k
ren_pump en_pumpx en_pump 1k
.ends loop_logic
