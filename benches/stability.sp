Loop stability of the shared amplifiers, one stage a run

* benches/stability_bench.py runs this deck once for each stage, with the include of the
* stage's file near the end changed, so that a run holds one amplifier configuration, its
* probed copy and their loads. The kit's transistor subcircuits carry their model bins, so
* ngspice holds about 0.8 MB for every transistor; all six stages in one run held 2.8 GB.

* supplies, references and mode pin
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.2
vvrefn vrefn 0 0.6
vvcm vcm 0 0.9
vt2 t2 0 0.75
vt3 t3 0 0.825
vt4 t4 0 0.9
vt5 t5 0 0.975
vt6 t6 0 1.05
vslow slow 0 {slow*vdd}

.include netlist/mdac.spice
.include netlist/mdac_a.spice
.include netlist/flash.spice

* stage networks of core and pair, opened from their amplifier
.include netlist/core.spice
.include netlist/pair.spice

* Residue load of amplifiers 1 and 2: both comparator pairs on the residue and the next
* pair's odd stage, whose summing nodes and outputs are held at vcm
.subckt mid_load inp inn t3 t5 vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab vdd vss
xcomph inp inn t5 t3 p2ab hia loa bita vdd vss comparator
xcompl inp inn t3 t5 p2ab hib lob bitb vdd vss comparator
xnexth inp inn t5 t3 p1ab hic loc bitc vdd vss comparator
xnextl inp inn t3 t5 p1ab hid lod bitd vdd vss comparator
xnext inp inn vcm vcm vcm vcm vss vss p1 p1b p1a p1ab p2 p2b vrefp vrefn vcm vdd vss mdac
.ends mid_load

* residue load of amplifier 3: the stage 6 comparators and the flash
.subckt last_load inp inn t2 t3 t4 t5 t6 p1ab p2ab vdd vss
xcomph inp inn t5 t3 p2ab hia loa bita vdd vss comparator
xcompl inp inn t3 t5 p2ab hib lob bitb vdd vss comparator
xflash inp inn t2 t4 t6 p1ab fm fz fp vdd vss flash
.ends last_load

* Amplifier copy with the gates of xlda, xldb (pldg) and of xsinka, xsinkb (cmcg) on nodes
* of their own, so a probe can open the two common-mode loops. The deck drives the same test
* current into the copy and into the amplifier, and the bench leaves pm_cm_deg out when
* they differ.
.include benches/ota_probe.inc

* Each stage file has its amplifier, stage network and load, with the switch gates held at
* DC, and the same configuration around the probed copy. Phase pins go in the order p1 p1b
* p2 p2b p1a p1ab p2a p2ab pg pgb. Stages 1, 3 and 5 amplify with p2 high, stages 2, 4 and 6
* with p1 high, and the gap reset is open. The amplifier and the copy each have a bias block
* of their own (ib, cib), so the two do not couple; a stage takes the block's output that
* feeds it in the converter.
*
* Probes vdp and vdn open the differential loop at the amplifier inputs, and idp and idn
* inject Tian's test current on the summing side. Probe vpl opens the copy's first-stage CM
* loop, vcg its output CMFB. In stages 3 to 6, igp and igc drive the check current for the
* probed copy into the amplifier's pld and cmc, which epld and ecmc bring out.
*
* The summing nodes and the CMFB gate node (cmc) float at DC. Each gets its operating point
* through a 1 GH inductor from a behavioural source: the summing node the value that charge
* conservation gives with equal Cs and Cf and D = 0, and cmc the value that the switched
* capacitors give once refreshed. The inductors are open over the swept band, which starts
* at 10 kHz, so the loops see only the circuit.

* differential probes and operating points of the amplifier
vdp sp gp dc 0 ac 0
vdn sn gn dc 0 ac 0
idp 0 sp dc 0 ac 0
idn 0 sn dc 0 ac 0
lsp sp qp 1e9
lsn sn qn 1e9
bsp qp 0 v=(v(vcm)+v(rp))/2
bsn qn 0 v=(v(vcm)+v(rn))/2
bcm cq 0 v=v(ib)+(v(rp)+v(rn))/2-v(vcm)

* common-mode probes and operating points of the copy
vpl pl plg dc 0 ac 0
ipl 0 pl dc 0 ac 0
vcg cm cmg dc 0 ac 0
icg 0 cm dc 0 ac 0
lcsp csp cqp 1e9
lcsn csn cqn 1e9
bcsp cqp 0 v=(v(vcm)+v(crp))/2
bcsn cqn 0 v=(v(vcm)+v(crn))/2
lccm cm ccq 1e9
bccm ccq 0 v=v(cib)+(v(crp)+v(crn))/2-v(vcm)

* Start the outputs at vcm and cmc near the bias gate
.nodeset v(rp)=0.9 v(rn)=0.9 v(crp)=0.9 v(crn)=0.9 v(cm)=0.75 v(cmg)=0.75

* Stages 1 and 2 are the drawn core, whose loop opens between the stage side (sump, sumn)
* and the amplifier side (ampp, ampn) of its summing nodes. Its copy sits on the schematic
* stage network with the wire loads that were estimated before the core was drawn (cw*),
* because the drawn core has no port on pld or cmc to open; the common-mode margins of
* amplifier 1 are the schematic's.
*
* Stages 3 to 6 sit on the pair's schematic stage network, which carries no wiring since
* the pair is drawn. Their summing nodes and outputs, and the copy's, get the wire loads
* estimated before it was drawn (cw*, 8 fF and 25 fF), which will become the extracted
* pair's figures.
*
* Every evaluating latch of the loads has its low side pulled with 1 uA, so the operating
* point cannot settle metastable. An ideal current source adds no admittance to the ac
* analysis.

* the stage of this run; benches/stability_bench.py runs stage1.inc to stage6.inc in turn
.include benches/stability/stage1.inc

* Tie every node to ground through 1 TOhm, so the operating point converges by Newton alone.
* Without it ngspice spent about 25 s a solution in gmin stepping, five solutions a run.
.options klu rshunt=1e12

.control
set num_threads=1

* tail voltage of the amplifier at the operating point
op
let tail_mv = v(tail)*1000
echo "tail_mv = $&tail_mv"
let checked = v(checked)

* Inject the test voltages: differential loop of the amplifier, first-stage CM loop of the copy
alter vdp acmag = 1
alter vdn acmag = 1
alter vdn acphase = 180
alter vpl acmag = 1
ac dec 20 10k 3g

* Inject the differential test currents and the test voltage of the output CMFB
alter vdp acmag = 0
alter vdn acmag = 0
alter vpl acmag = 0
alter idp acmag = 1
alter idn acmag = 1
alter idn acphase = 180
alter vcg acmag = 1
ac dec 20 10k 3g

* Inject the first-stage CM test current into the copy and, where it has the port, into the
* amplifier
alter idp acmag = 0
alter idn acmag = 0
alter vcg acmag = 0
alter ipl acmag = 1
if op1.checked > 0.5
  alter igp acmag = 1
end
ac dec 20 10k 3g

* Inject the output CMFB test current into the copy and the amplifier
alter ipl acmag = 0
alter icg acmag = 1
if op1.checked > 0.5
  alter igp acmag = 0
  alter igc acmag = 1
end
ac dec 20 10k 3g

* Collect the voltage and current ratios of Tian's method
setplot ac1
let tvdm = -(v(sp)-v(sn))/(v(gp)-v(gn))
let tvpl = -v(pl)/v(plg)
setplot ac2
let iy = i(vdp)-i(vdn)
let tidm = (2-iy)/iy
let tvcm = -v(cm)/v(cmg)
setplot ac3
let tipl = (1-i(vpl))/i(vpl)
setplot ac4
let ticm = (1-i(vcg))/i(vcg)
let tdm = (ac1.tvdm * ac2.tidm - 1)/(ac1.tvdm + ac2.tidm + 2)
let tpl = (ac1.tvpl * ac3.tipl - 1)/(ac1.tvpl + ac3.tipl + 2)
let tcm = (ac2.tvcm * ticm - 1)/(ac2.tvcm + ticm + 2)

* Check that the copy answers the test current as the amplifier does, stages 3 to 6
if op1.checked > 0.5
  let gap = vecmax(abs(ac3.v(pld)-ac3.v(pl))/abs(ac3.v(pl)))
  let gapcm = vecmax(abs(ac4.v(cmc)-ac4.v(cm))/abs(ac4.v(cm)))
  if gapcm > gap
    let gap = gapcm
  end
  echo "copy_gap = $&gap"
end

* Take the phase margin at every unity-gain crossing of each loop, and keep the smallest
foreach name tdm tpl tcm
  let gain = db($name)
  let phase = cph($name)*180/pi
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
    let pm$name = margin
    let fc$name = fc
    echo "loop $name: $&margin degrees at $&fc Hz"
  else
    echo "loop $name: no unity-gain crossing"
  end
end

* Report; a loop with no crossing has no margin, and the bench fails on the missing figure
echo "pm_dm_deg = $&pmtdm"
let ugf = fctdm/1e6
echo "ugf_mhz = $&ugf"
echo "pm_pl_deg = $&pmtpl"
echo "pm_cmfb_deg = $&pmtcm"
.endc
.end
