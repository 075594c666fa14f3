Over-range recovery at either rate
* 4 MS/s or 0.5 MS/s as signoff sets slow
.param tclk={250n+1750n*slow} warm=8

* analog top
.include benches/analog_top.inc

* supplies ramp in 0.5 us so the bias starts as on a board
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddclk vddclk 0 pwl(0 0 0.5u {vdd})

* references through 50 ohm
vvrefp vrefp_src 0 1.2
vvrefn vrefn_src 0 0.6
vvcm vcm_src 0 0.9
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50

* over-range levels through 100 ohm a side
* The rest of the fixture must stay that of converter.inc, which includes the 32-level sweep.
.include tests/cases/overrange_levels.inc
bvinp vinp_src 0 v=0.9+v(level)/2
bvinn vinn_src 0 v=0.9-v(level)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* clock through two kit inverters, falling edges sample
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
xclk1 clk_src 0 0 vddclk vddclk clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid 0 0 vddclk vddclk clk sky130_fd_sc_hd__inv_2

* mode pin
vslow slow 0 {slow*vdd}

* converter
xadc vinp vinn vrefp vrefn vcm clk slow b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd 0 pipeline

* correction logic in Icarus, reset released after two clocks
vrst rst 0 pwl(0 0 {2*tclk} 0 {2*tclk+1n} {vdd})
abits [rst slow clk b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0]
+ [drst dslow dclk d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [drst dslow dclk d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [qvalid q7 q6 q5 q4 q3 q2 q1 q0] correct
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/correct.vvp"] delay=1n
acode [qvalid q7 q6 q5 q4 q3 q2 q1 q0] [valid c7 c6 c5 c4 c3 c2 c1 c0] tolevel
.model tolevel dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* output code as a number
bcode code 0 v=v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7)

.csparam tclk={tclk}
.csparam warm={warm}
.csparam step={1n+3n*slow}
.csparam half={vdd/2}
.save v(code) v(xadc.p1a) v(xadc.p2a) v(xadc.pg)
.save v(xadc.res1p) v(xadc.res1n) v(xadc.res2p) v(xadc.res2n) v(xadc.res3p) v(xadc.res3n)
.save v(xadc.sum1p) v(xadc.sum1n)

.control
set num_threads=1
let tstop = (warm+37)*tclk
tran $&step $&tstop

* code of each level, read a clock after it is registered
let k = 0
while k < 32
  let at = (warm+k+5)*tclk
  meas tran code_now find v(code) at=$&at
  echo "sample $&k code $&code_now"
  let k = k + 1
end

* residues of stages 1 to 3 (amplifier outputs at the ends of the odd and even phases) and
* amplifier 1's differential summing node at the end of each gap reset, for each clock,
* to find the stage that carries a previous sample (design review R20)
let res1 = v(xadc.res1p) - v(xadc.res1n)
let res2 = v(xadc.res2p) - v(xadc.res2n)
let res3 = v(xadc.res3p) - v(xadc.res3n)
let sum1 = v(xadc.sum1p) - v(xadc.sum1n)
let k = warm
while k < warm+36
  let from = k*tclk + tclk/4
  meas tran t_odd when v(xadc.p1a)=$&half fall=1 td=$&from
  meas tran t_even when v(xadc.p2a)=$&half fall=1 td=$&t_odd
  meas tran t_gap when v(xadc.pg)=$&half fall=1 td=$&t_odd
  meas tran t_gap2 when v(xadc.pg)=$&half fall=1 td=$&t_even
  meas tran r1_odd find res1 at=$&t_odd
  meas tran r2_odd find res2 at=$&t_odd
  meas tran r3_odd find res3 at=$&t_odd
  meas tran r1_even find res1 at=$&t_even
  meas tran r2_even find res2 at=$&t_even
  meas tran r3_even find res3 at=$&t_even
  meas tran s_gap find sum1 at=$&t_gap
  meas tran s_gap2 find sum1 at=$&t_gap2
  echo "residue $&k odd $&r1_odd $&r2_odd $&r3_odd even $&r1_even $&r2_even $&r3_even gap $&s_gap $&s_gap2"
  let k = k + 1
end
.endc
.end
