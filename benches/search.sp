jurachirp search bench: jc_core during the band search, clk_div off frequency
.include ../circuits/jc_core.spice

.param fdiv = 152e6

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* reference, 150 MHz sine of 0.3 V through 50 ohm
bref refx 0 v={0.3*sin(2*pi*150e6*time)}
rref refx ref_in 50

* divider output from a CMOS driver, the oscillator 56 MHz above or 112 MHz below 28 x 150 MHz
vdiv divx 0 pulse(0 {vdd} 1n 50p 50p {0.5/fdiv - 50p} {1/fdiv})
rdiv divx clk_div 1k

* pins as the sequencer sets them for the search: pumps off, icp = 4, code 128, cancel code 0
vhigh hx 0 {vdd}
ren_pump 0 en_pump 1k
ricp2 hx icp2 1k
ricp1 0 icp1 1k
ricp0 0 icp0 1k
rd7 hx d7 1k
rd6 0 d6 1k
rd5 0 d5 1k
rd4 0 d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k
rcxs 0 cxs 1k
rcx5 0 cx5 1k
rcx4 0 cx4 1k
rcx3 0 cx3 1k
rcx2 0 cx2 1k
rcx1 0 cx1 1k
rcx0 0 cx0 1k

xcore vdd 0 en en_pump ref_in clk_ref clk_div bit icp2 icp1 icp0 d7 d6 d5 d4 d3 d2 d1 d0
+ cxs cx5 cx4 cx3 cx2 cx1 cx0 vreg vfine vprop vvar ib_vco ib_cml ib_buf jc_core

* next stages: the varactors seen from vfine and vprop, the oscillator core and CML cell on the
* regulator, and the bias mirrors' diodes
cfine vfine 0 1.1p
cprop vprop 0 0.35p
cvar vvar 0 0.5p
rreg vreg 0 182
creg vreg 0 10p
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=2
cw_clk_div clk_div 0 20f

* The operating point at ss and -40 C needs a guess for vp and the integrator near V_cm. A .ic there
* would leave vp settling towards the corner's own V_cm through the window.
.nodeset v(xcore.vp)=0.6 v(xcore.vint)=0.6

.control
set noaskquit
let worst = 0

* vp against V_cm over the last 100 ns, with clk_div above and below
foreach f 152e6 146e6
  alterparam fdiv = $f
  reset
  save v(xcore.vp) v(xcore.vcm)
  tran 100p 250n 0 100p
  let offset = (v(xcore.vp) - v(xcore.vcm)) * 1000
  meas tran vp_mean avg offset from=150n to=250n > /dev/null
  meas tran vp_top max offset from=150n to=250n > /dev/null
  meas tran vp_bottom min offset from=150n to=250n > /dev/null
  echo "vp_offset_mean_mv = $&vp_mean"
  if abs(vp_top) gt worst
    let worst = abs(vp_top)
  end
  if abs(vp_bottom) gt worst
    let worst = abs(vp_bottom)
  end
end
echo "vp_offset_mv = $&worst"

* bench CPU time, for the budget of CI
shell sh $ROOT/benches/cpu_minutes.sh
.endc

.end
