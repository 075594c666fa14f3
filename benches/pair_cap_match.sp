Capacitor ratio of the odd and even stage, drawn pair
.param slow=0

* supplies and references
vvdd vdd 0 {vdd}
vvcm vcm 0 0.9
vslow slow 0 {slow*vdd}
vvrefp vrefp 0 dc 1.2 ac 0
vvrefn vrefn 0 dc 0.6 ac 0

* Set the phases from sel: 0 for the odd stage amplifying, 1 for the even stage
vsel sel 0 0
bfirst first 0 v=v(vdd)*(1-v(sel))
bsecond second 0 v=v(vdd)*v(sel)

.include netlist/tgate.spice
.include netlist/bias.spice

xbias slow ib1 ib2 ib3 vdd 0 bias

* Open amplifier 2's loop at the split ports. vsp and vsn hold the stage side of the summing
* nodes as ideal virtual grounds and carry the charge that reaches them, so the figure is the
* ratio of the capacitors with their wiring and carries no finite-gain error. vop and von
* drive the outputs over amplifier 2, whose inputs sit at vcm. Both stages take D = +1, so the
* Cs bottom plates go to vrefp and vrefn while their stage amplifies.
xpair vcm vcm outp outn sump sumn vcm vcm vdd 0 vdd 0 vrefp vrefn vcm ib2 second first first second second first first second 0 vdd vdd 0 pair
vsp sump 0 dc 0.9 ac 0
vsn sumn 0 dc 0.9 ac 0
vop outp 0 dc 0.9 ac 0
von outn 0 dc 0.9 ac 0

* Give the floating CMFB gate of amplifier 2 its refreshed value through 1 GH
lcm xpair.xamp.cmc cq 1e9
bcm cq 0 v=v(ib2)+(v(outp)+v(outn))/2-v(vcm)

* Check the arithmetic on ideal capacitors driven by the same sources. The p side has
* Cs/Cf = 1.5 and the n side 1.25, so the side mean must come out at 1.375.
ccsp vrefp calp 300f
ccfp outp calp 200f
ccsn vrefn caln 250f
ccfn outn caln 200f
vcalp calp 0 dc 0.9 ac 0
vcaln caln 0 dc 0.9 ac 0

.nodeset v(xpair.xamp.cmc)=0.75 v(ib2)=0.75

.options klu

.control
set num_threads=1
save vsp#branch vsn#branch vcalp#branch vcaln#branch

* Drive the reference plates, then the outputs, with the odd stage amplifying. At 100 kHz the switch
* resistance and the leakage move the ratio by less than 1e-6.
alter vvrefp acmag = 0.5
alter vvrefn acmag = 0.5
alter vvrefn acphase = 180
ac lin 1 100k 100k
alter vvrefp acmag = 0
alter vvrefn acmag = 0
alter vop acmag = 0.5
alter von acmag = 0.5
alter von acphase = 180
ac lin 1 100k 100k

* Switch to the even stage amplifying and repeat
alter vsel dc = 1
alter vop acmag = 0
alter von acmag = 0
alter vvrefp acmag = 0.5
alter vvrefn acmag = 0.5
ac lin 1 100k 100k
alter vvrefp acmag = 0
alter vvrefn acmag = 0
alter vop acmag = 0.5
alter von acmag = 0.5
ac lin 1 100k 100k

* Take each side's ratio of summing-node currents, Cs over Cf, and average the sides
foreach run ac1 ac2 ac3 ac4
  setplot $run
  let sp = vsp#branch
  let sn = vsn#branch
  let cp = vcalp#branch
  let cn = vcaln#branch
end
let ratio1 = (real(ac1.sp/ac2.sp) + real(ac1.sn/ac2.sn))/2
let ratio2 = (real(ac3.sp/ac4.sp) + real(ac3.sn/ac4.sn))/2
let check1 = (real(ac1.cp/ac2.cp) + real(ac1.cn/ac2.cn))/2
let check2 = (real(ac3.cp/ac4.cp) + real(ac3.cn/ac4.cn))/2
echo "odd stage Cs/Cf $&ratio1, even stage Cs/Cf $&ratio2, ideal check $&check1 and $&check2 (1.375)"

* Print the errors from the drawn ratio of 1 only when the ideal check holds
let miss = abs(check1-1.375)+abs(check2-1.375)
if miss < 1e-6
  let error1 = (ratio1-1)*100
  let error2 = (ratio2-1)*100
  echo "odd_ratio_error_pct = $&error1"
  echo "even_ratio_error_pct = $&error2"
else
  echo "the ideal check is off by $&miss, so no ratio is printed"
end
.endc
.end
