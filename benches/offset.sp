* Comparator offset at the +Vref/4 threshold

.param vin=0.15

* Supplies
vdut vdd 0 {vdd}
vclkdd vddclk 0 {vdd}

* Drive the +Vref/4 taps
vrefp refp_src 0 0.975
rrefp refp_src refp 50
vrefn refn_src 0 0.825
rrefn refn_src refn 50

* Drive the differential input around 0.9 V
vinp inp_src 0 pwl(0 0.9 1n 0.9 2n {0.9 + vin/2})
rinp inp_src inp 100
vinn inn_src 0 pwl(0 0.9 1n 0.9 2n {0.9 - vin/2})
rinn inn_src inn 100

* Clock at 4 MHz, evaluating from 10 ns to 135 ns
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clk_src clk_in 100
xbuf1 clk_in 0 0 vddclk vddclk clk_mid sky130_fd_sc_hd__inv_2
xbuf2 clk_mid 0 0 vddclk vddclk clk sky130_fd_sc_hd__inv_2

* Device under test
xdut inp inn refp refn clk hi lo bit vdd 0 comparator

* Load hi and lo as the DAC select, bit as the capture
chi hi 0 15f
clo lo 0 15f
cbit bit 0 5f

* Start the SR latch cleared
.ic v(bit)=0

* Tighten reltol because at the default the time step error of the regeneration
* moved the trip point by over 100 mV. At 1e-5 it agrees with 20 ps steps.
.options reltol=1e-5

.control
set num_threads=1
save clk hi lo bit vdut#branch

* Search the trip point by bisection
let low = 0
let high = 0.3
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 0.1n 250n 0 1n
  meas tran vhi find v(hi) at=130n
  meas tran vlo find v(lo) at=130n
  if vhi > vlo
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2
let offset_mv = (trip - 0.15) * 1000
echo "trip point $&trip V"

* Time the decision at 5 mV overdrive
let overdrive = trip + 0.005
alterparam vin = $&overdrive
reset
tran 0.1n 250n 0 1n
meas tran supply find v(vdd) at=5n
let half = supply / 2
meas tran delay trig v(clk) val=$&half rise=1 targ v(hi) val=$&half rise=1
meas tran bit_held find v(bit) at=245n
meas tran lo_reset find v(lo) at=245n
meas tran charge integ vdut#branch from=0 to=250n
let delay_ns = delay * 1e9
let energy_fj = -charge * supply * 1e15
echo "bit after reset $&bit_held V, lo after reset $&lo_reset V"

print offset_mv
print delay_ns
print energy_fj
.endc

.end
