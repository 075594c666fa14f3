Differential loop of amplifier 2 in the stage 3 configuration, drawn pair
.param slow=0

* supplies, references, comparator thresholds and mode pin
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.2
vvrefn vrefn 0 0.6
vvcm vcm 0 0.9
vt3 t3 0 0.825
vt5 t5 0 0.975
vslow slow 0 {slow*vdd}

.include netlist/tgate.spice
.include netlist/dacsel.spice
.include netlist/mdac.spice
.include netlist/comparator.spice
.include netlist/bias.spice

* Residue load outside the pair: stage 4's comparators on the residue, and stage 5's
* comparators and sampling network, whose summing nodes and outputs are held at vcm
.subckt pair_load inp inn t3 t5 vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab vdd vss
xcomph inp inn t5 t3 p2ab hia loa bita vdd vss comparator
xcompl inp inn t3 t5 p2ab hib lob bitb vdd vss comparator
xnexth inp inn t5 t3 p1ab hic loc bitc vdd vss comparator
xnextl inp inn t3 t5 p1ab hid lod bitd vdd vss comparator
xnext inp inn vcm vcm vcm vcm vss vss p1 p1b p1a p1ab p2 p2b vrefp vrefn vcm vdd vss mdac
.ends pair_load

xbias slow ib1 ib2 ib3 vdd 0 bias

* Stage 3 amplifies: p2 and p2a high, p1, p1a and the gap reset low, D = 0. Phase pins go
* in the order p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb.
*
* vdp and vdn open the loop between the stage side (sump, sumn) and the amplifier side
* (ampp, ampn) of the pair's summing nodes, and idp and idn inject Tian's test current on
* the stage side. The summing nodes and amplifier 2's CMFB gate float at DC: each gets its
* operating point through a 1 GH inductor from the value that charge conservation gives
* (summing node) or that the refreshed capacitors give (cmc). The inductors are open over
* the swept band, which starts at 1 kHz.
xpair vcm vcm rp rn sp sn gp gn 0 0 0 0 vrefp vrefn vcm ib2 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 pair
vdp sp gp dc 0 ac 0
vdn sn gn dc 0 ac 0
idp 0 sp dc 0 ac 0
idn 0 sn dc 0 ac 0
lsp sp qp 1e9
lsn sn qn 1e9
bsp qp 0 v=(v(vcm)+v(rp))/2
bsn qn 0 v=(v(vcm)+v(rn))/2
lcm xpair.xamp.cmc cq 1e9
bcm cq 0 v=v(ib2)+(v(rp)+v(rn))/2-v(vcm)
xload rp rn t3 t5 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 vdd 0 pair_load

* Start the outputs at vcm, cmc near the bias gate and the bias in its working state
.nodeset v(rp)=0.9 v(rn)=0.9 v(xpair.xamp.cmc)=0.75 v(ib2)=0.75

* Pull the low side of stage 5's evaluating latches with 1 uA, so the operating point
* cannot settle metastable. An ideal current source adds no admittance to the ac analysis.
ilatch1 xload.xnexth.ob 0 dc 1u
ilatch2 xload.xnextl.oa 0 dc 1u

.options klu

.control
set num_threads=1
op
let tail_mv = v(xpair.xamp.tail)*1000
echo "tail_mv = $&tail_mv"

* test voltage, then test current
alter vdp acmag = 1
alter vdn acmag = 1
alter vdn acphase = 180
ac dec 20 1k 3g
let tv = -(v(sp)-v(sn))/(v(gp)-v(gn))
alter vdp acmag = 0
alter vdn acmag = 0
alter idp acmag = 1
alter idn acmag = 1
alter idn acphase = 180
ac dec 20 1k 3g
let iy = i(vdp)-i(vdn)
let ti = (2-iy)/iy
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)

* loop gain at 1 kHz, and the phase margin at the worst unity-gain crossing
let gain = db(t)
let gain_db = gain[0]
echo "loop_gain_db = $&gain_db"
let phase = cph(t)*180/pi
let phase = phase-360*floor((phase[0]+180)/360)
let n = length(gain)
let i = 1
let margin = 1000
while i < n
  if (gain[i-1] >= 0 and gain[i] < 0) or (gain[i-1] < 0 and gain[i] >= 0)
    let frac = gain[i-1]/(gain[i-1]-gain[i])
    let cross = phase[i-1]+frac*(phase[i]-phase[i-1])
    if 180+cross < margin
      let margin = 180+cross
      let fc = real(frequency[i-1])*(real(frequency[i])/real(frequency[i-1]))^frac
    end
  end
  let i = i+1
end
if margin < 1000
  echo "pm_deg = $&margin"
  let ugf = fc/1e6
  echo "ugf_mhz = $&ugf"
else
  echo "no unity-gain crossing"
end
.endc
.end
