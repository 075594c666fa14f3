First-stage residue near both thresholds at 4 MS/s
.param tclk=250n warm=12 slow=0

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

* Each threshold sample follows a full-scale one whose stage 2 residue
* has the opposite sign, so amplifier 1 starts from its largest swing.
vlevel level 0 pwl(0 0
+ {(warm+0)*tclk+20n} 0 {(warm+0)*tclk+21n} -0.59
+ {(warm+1)*tclk+20n} -0.59 {(warm+1)*tclk+21n} 0.147
+ {(warm+2)*tclk+20n} 0.147 {(warm+2)*tclk+21n} 0.59
+ {(warm+3)*tclk+20n} 0.59 {(warm+3)*tclk+21n} 0.153
+ {(warm+4)*tclk+20n} 0.153 {(warm+4)*tclk+21n} 0.59
+ {(warm+5)*tclk+20n} 0.59 {(warm+5)*tclk+21n} -0.147
+ {(warm+6)*tclk+20n} -0.147 {(warm+6)*tclk+21n} -0.59
+ {(warm+7)*tclk+20n} -0.59 {(warm+7)*tclk+21n} -0.153)
bvinp vinp_src 0 v=0.9+v(level)/2
bvinn vinn_src 0 v=0.9-v(level)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* clock through two kit inverters, falling edges sample
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
xclk1 clk_src 0 0 vddclk vddclk clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid 0 0 vddclk vddclk clk sky130_fd_sc_hd__inv_2
vslow slow 0 0

* analog top
.include benches/analog_top.inc

* whole converter, so amplifier 1 carries its real load
xadc vinp vinn vrefp vrefn vcm clk slow b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd 0 pipeline

.csparam tclk={tclk}
.csparam warm={warm}
.csparam vddv={vdd}
.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(xadc.res1p) v(xadc.res1n) v(xadc.p2a) v(xadc.hi1) v(xadc.lo1)

.control
set num_threads=1
let tstop = (warm+9)*tclk
tran 1n $&tstop

* residue at the end of stage 1's amplify phase, when p2a opens stage 2
let half = vddv/2
let vin_diff = v(vinp) - v(vinn)
let res_diff = v(xadc.res1p) - v(xadc.res1n)
let ref_diff = v(vrefp) - v(vrefn)
foreach k 1 3 5 7
  let sampled = (warm+$k+1)*tclk
  let after = sampled+10n
  meas tran vin find vin_diff at=$&sampled
  meas tran tend when v(xadc.p2a)=$&half fall=1 td=$&after
  meas tran vres find res_diff at=$&tend
  meas tran hi find v(xadc.hi1) at=$&tend
  meas tran lo find v(xadc.lo1) at=$&tend
  meas tran vref find ref_diff at=$&tend
  echo "residue $k vin=$&vin vres=$&vres hi=$&hi lo=$&lo vref=$&vref vdd=$&vddv"
end
.endc
.end
