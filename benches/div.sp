div: 2/3 chain from the tank to clk_div, with P changing every division cycle
.include ../circuits/cml23.spice
.include ../circuits/tspc23.spice

.param vdd=1.2 vreg=1.0 fin=4.4g amplitude=0.45 pdelay=0.5n
.param tstep={4.6p*4.3g/fin} tstop={700/fin}

* supplies, split so that each cell's current can be read
vddc vdd_cml 0 {vdd}
vddt vdd_tspc 0 {vdd}
vreg vreg 0 {vreg}
vbias vdd_bias 0 {vdd}
iib vdd_bias ib 50u

* tank, swinging each side around vreg
vtp tank_p 0 sin({vreg} {amplitude} {fin})
vtn tank_n 0 sin({vreg} {-amplitude} {fin})
rtp tank_p in_p 50
rtn tank_n in_n 50

* chain
xdiv0 in_p in_n mod0 p0 out0 clk_div vreg vdd_cml 0 ib cml23
xdiv1 out0 mod1 p1 out1 mod0 vdd_tspc 0 tspc23
xdiv2 out1 mod2 p2 out2 mod1 vdd_tspc 0 tspc23
xdiv3 out2 vdd_tspc p3 out3 mod2 vdd_tspc 0 tspc23

* wiring between the cells, and the PFD with the modulator on clk_div
cw0 out0 0 4f
cw1 out1 0 4f
cw2 out2 0 4f
cm0 mod0 0 4f
cm1 mod1 0 4f
cm2 mod2 0 4f
cl clk_div 0 20f

* the last stage's output clocks nothing, so it gets a cell's clock load
cl3 out3 0 6f

* modulator: a ring of words clocked by clk_div, each bit pdelay after the edge, 50 ps edges
* through 1 kohm. The ring shifts at once and a buffer adds the delay (less 28 ps for the bridge,
* the flip-flop and the edge's midpoint), so that close edges at start-up cannot drop a shift.
* N: 29 28 29 30 27 29 28 31 27 29 30 28 29 31 28 27, so P3 stays high
.subckt ring16 clk q params: b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0 b10=0 b11=0 b12=0 b13=0 b14=0 b15=0
a0 d1 clk null null word null f0
a1 d2 clk null null d1 null f1
a2 d3 clk null null d2 null f2
a3 d4 clk null null d3 null f3
a4 d5 clk null null d4 null f4
a5 d6 clk null null d5 null f5
a6 d7 clk null null d6 null f6
a7 d8 clk null null d7 null f7
a8 d9 clk null null d8 null f8
a9 d10 clk null null d9 null f9
a10 d11 clk null null d10 null f10
a11 d12 clk null null d11 null f11
a12 d13 clk null null d12 null f12
a13 d14 clk null null d13 null f13
a14 d15 clk null null d14 null f14
a15 word clk null null d15 null f15
.model f0 d_dff(ic={b0} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f1 d_dff(ic={b1} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f2 d_dff(ic={b2} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f3 d_dff(ic={b3} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f4 d_dff(ic={b4} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f5 d_dff(ic={b5} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f6 d_dff(ic={b6} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f7 d_dff(ic={b7} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f8 d_dff(ic={b8} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f9 d_dff(ic={b9} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f10 d_dff(ic={b10} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f11 d_dff(ic={b11} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f12 d_dff(ic={b12} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f13 d_dff(ic={b13} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f14 d_dff(ic={b14} clk_delay=1p rise_delay=1p fall_delay=1p)
.model f15 d_dff(ic={b15} clk_delay=1p rise_delay=1p fall_delay=1p)
.model hold d_buffer(rise_delay={pdelay-28p} fall_delay={pdelay-28p})
adelay word q hold
.ends ring16

aclk [clk_div] [clk_mod] edge
.model edge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
xbit0 clk_mod bit0 ring16 b0=1 b1=0 b2=1 b3=0 b4=1 b5=1 b6=0 b7=1 b8=1 b9=1 b10=0 b11=0 b12=1 b13=1 b14=0 b15=1
xbit1 clk_mod bit1 ring16 b0=0 b1=0 b2=0 b3=1 b4=1 b5=0 b6=0 b7=1 b8=1 b9=0 b10=1 b11=0 b12=0 b13=1 b14=0 b15=1
xbit2 clk_mod bit2 ring16 b0=1 b1=1 b2=1 b3=1 b4=0 b5=1 b6=1 b7=1 b8=0 b9=1 b10=1 b11=1 b12=1 b13=1 b14=1 b15=0
adrive [bit0 bit1 bit2] [pd0 pd1 pd2] level
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rp0 pd0 p0 1k
rp1 pd1 p1 1k
rp2 pd2 p2 1k
rp3 vdd_tspc p3 1k

* The chain has no DC solution while a TSPC clock is high, so its flip-flops start from set levels.
.ic v(xdiv1.qa)=0 v(xdiv2.qa)=0 v(xdiv3.qa)=0
.ic v(xdiv1.qm)={vdd} v(xdiv2.qm)={vdd} v(xdiv3.qm)={vdd}

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
run

* the tank's rising zero crossings, the first cell's falls of QA (differential) and clk_div's rises
* The delay is taken from the tank crossing at which QA last fell, the edge that launches clk_div.
let t = time
let points = length(t)
let last = points - 1
let half = mean(v(vdd_tspc)) / 2
let vin = v(in_p) - v(in_n)
let vstate = v(xdiv0.qan) - v(xdiv0.qap)
let vdiv = v(clk_div) - half
let rin = (vin[0,last-1] lt 0) * (vin[1,last] ge 0)
let rstate = (vstate[0,last-1] lt 0) * (vstate[1,last] ge 0)
let rdiv = (vdiv[0,last-1] lt 0) * (vdiv[1,last] ge 0)
let marks = rin + rstate + rdiv
let qreg = integ(-i(vreg))
let qcml = integ(-i(vddc))
let qtspc = integ(-i(vddt))
let edges = vector(64) * 0
let delays = vector(64) * 0
let creg = vector(64) * 0
let ccml = vector(64) * 0
let ctspc = vector(64) * 0
let nedge = 0
let ncross = 0
let tfirst = 0
let tcross = 0
let tlaunch = 0
let k = 0
while k < last
  if marks[k] > 0
    let dt = t[k+1] - t[k]
    if rin[k] > 0
      let tcross = t[k] - vin[k] * dt / (vin[k+1] - vin[k])
      if ncross eq 0
        let tfirst = tcross
      end
      let ncross = ncross + 1
    end
    if rstate[k] > 0
      let tlaunch = tcross
    end
    if rdiv[k] > 0
      if nedge < 64
        let edges[nedge] = t[k] - vdiv[k] * dt / (vdiv[k+1] - vdiv[k])
        let delays[nedge] = edges[nedge] - tlaunch
        let creg[nedge] = qreg[k]
        let ccml[nedge] = qcml[k]
        let ctspc[nedge] = qtspc[k]
      end
      let nedge = nedge + 1
    end
  end
  let k = k + 1
end
let tin = (tcross - tfirst) / (ncross - 1)

* periods against the ring: the word set after edge j-1 sets the period from edge j,
* and the first two periods are left out as start-up
compose expected values 29 28 29 30 27 29 28 31 27 29 30 28 29 31 28 27
let first = 2
let final = 18
let errors = 0
let j = first
while j < final
  if j + 1 < nedge
    let period = (edges[j+1] - edges[j]) / tin
    let ring = j - 16 * floor(j / 16)
    if abs(period - expected[ring]) > 0.25
      let errors = errors + 1
    end
  else
    let errors = errors + 1
  end
  let j = j + 1
end
let delay = 0
let i_cml_ma = 0
let i_cml_vdd_ma = 0
let i_tspc_ma = 0
if final < nedge
  let span = edges[final] - edges[first]
  let delay = mean(delays[first,final]) * 1e12
  let i_cml_ma = (creg[final] - creg[first]) / span * 1e3
  let i_cml_vdd_ma = (ccml[final] - ccml[first]) / span * 1e3
  let i_tspc_ma = (ctspc[final] - ctspc[first]) / span * 1e3
end
echo "div_errors = $&errors"
echo "div_delay_ps = $&delay"
echo "i_cml_ma = $&i_cml_ma"
echo "i_cml_vdd_ma = $&i_cml_vdd_ma"
echo "i_tspc_ma = $&i_tspc_ma"
.endc
.end
