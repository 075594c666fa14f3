Whole converter, 32 DC levels at 4 MS/s
.param tclk=250n warm=8 slow=0
.include benches/converter.inc
.csparam tclk={tclk}
.csparam warm={warm}
.csparam vddv={vdd}
.save v(code) v(valid) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)

.control
set num_threads=1
* keep the transistors at the truncation-error factor 3 although the deck holds XSPICE
* devices, which would lower it to 1 (doc/failures/bench_cosim_trtol.rst)
set xtrtol=3
let tstop = (warm+40)*tclk
tran 1n $&tstop

* power over the 32 conversions
let supplies = -(vddv*i(vvdd) + 1.2*i(vvrefp) + 0.6*i(vvrefn) + 0.9*i(vvcm))
let from = warm*tclk
let to = (warm+32)*tclk
meas tran power_avg avg supplies from=$&from to=$&to
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"

* valid must stay low, because the sweep ends long before 128 clocks
meas tran valid_peak max v(valid)
echo "valid peak $&valid_peak"

* code of each level, read a clock after it is registered
let k = 0
while k < 32
  let at = (warm+k+5)*tclk
  meas tran code_now find v(code) at=$&at
  echo "sample $&k code $&code_now"
  let k = k + 1
end
.endc
.end
