* Bias start-up from a supply ramp

* Supply ramp and mode pin
vsup vdd 0 pwl(0 0 10u {vdd})
vslow slowsrc 0 pwl(0 0 10u {slow*vdd})
rslow slowsrc slow 100

xbias slow ib1 ib2 ib3 vdd 0 bias

* Amplifier bias diodes, ib1 through an ammeter
vm1 ib1 d1 0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
save i(vm1) i(vsup) vdd
tran 20n 60u uic

* Settle to 2% of the final current
meas tran ifinal avg i(vm1) from=58u to=60u
let err = abs(i(vm1) - ifinal) / ifinal
meas tran tsettle when err=0.02 cross=last
let settle = (tsettle - 10u) * 1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"

* Final current and supply power
let ib = ifinal * 1e6
echo "ib_ua = $&ib"
let psup = -v(vdd) * i(vsup)
meas tran pfinal avg psup from=58u to=60u
let power = pfinal * 1e6
echo "power_uw = $&power"
.endc

.end
