Valid flag rising after reset, 4 MS/s
.param tclk=250n warm=128 slow=0
.include benches/analog_top.inc
.include benches/converter.inc
.csparam tclk={tclk}
.csparam warm={warm}
.save v(code) v(valid)

.control
set num_threads=1
let tstop = (warm+13)*tclk
tran 1n $&tstop

* first rising edge of valid, in clock periods
let half = 0.5
meas tran valid_at when v(valid)=$&half rise=1
let valid_clocks = valid_at/tclk
echo "valid rises at clock $&valid_clocks"

* code and valid of the first eight levels, read a clock after each is registered
let k = 0
while k < 8
  let at = (warm+k+5)*tclk
  meas tran code_now find v(code) at=$&at
  meas tran valid_now find v(valid) at=$&at
  echo "sample $&k code $&code_now valid $&valid_now"
  let k = k + 1
end
.endc
.end
