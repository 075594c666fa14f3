* Comparator decision time at 5 mV overdrive

.param vin=0.15

* Supply
vdut vdd 0 {vdd}

* Taps at +Vref/4 from the converter's ladder, whose 25 kOhm taps take the kickback
.include netlist/ladder.spice
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 0.6
rvrefn vrefn_src vrefn 50
xladder vrefp vrefn t2 t3 t4 t5 t6 0 ladder

* Differential input around 0.9 V
vinp inp_src 0 pwl(0 0.9 1n 0.9 2n {0.9 + vin/2})
rinp inp_src inp 100
vinn inn_src 0 pwl(0 0.9 1n 0.9 2n {0.9 - vin/2})
rinn inn_src inn 100

* Clock rising at 10 ns with 0.2 ns edges, about those of the advanced phases' drivers
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 124n 250n)

xdut inp inn t5 t3 clk hi lo bit vdd 0 comparator

* DAC select on hi and lo, capture on bit
chi hi 0 15f
clo lo 0 15f
cbit bit 0 5f

* Start the SR latch cleared
.ic v(bit)=0

* At the default reltol the time step error of the regeneration moves the trip point
* by more than the overdrive (doc/failures/comparator_time_step.rst)
.options reltol=1e-5

.control
set num_threads=1
save clk hi lo bit vdd

* Find the trip point to 0.4 mV by bisection
let low = 0.05
let high = 0.25
let step = 0
while step < 9
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 0.1n 30n 0 1n
  meas tran vhi find v(hi) at=28n
  meas tran vlo find v(lo) at=28n
  if vhi > vlo
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2
let trip_mv = (trip - 0.15) * 1000

* Time bit from the clock edge, 5 mV past the trip point
let overdrive = trip + 0.005
alterparam vin = $&overdrive
reset
tran 0.1n 30n 0 1n
meas tran supply find v(vdd) at=5n
let half = supply / 2
meas tran decision trig v(clk) val=$&half rise=1 targ v(bit) val=$&half rise=1
meas tran hi_delay trig v(clk) val=$&half rise=1 targ v(hi) val=$&half rise=1
let decision_ns = decision * 1e9
let hi_ns = hi_delay * 1e9

print trip_mv
print hi_ns
print decision_ns
.endc

.end
