* Noise of the sampling networks and amplifiers

* supplies, mode pin and comparator thresholds
vvdd vdd 0 {vdd}
vslow slow 0 {slow*vdd}
vt3 t3 0 0.825
vt5 t5 0 0.975

* reference and input sources, each configuration behind its own resistors
vvrefp vrefp_src 0 1.2
vvrefn vrefn_src 0 0.6
vvcm vcm_src 0 0.9
vvin vin_src 0 dc 0.9 ac 1

* bias, one block for each three amplifiers
xbiasa slow iba1 iba2 iba3 vdd 0 bias
xbiasb slow ibb1 ibb2 ibb3 vdd 0 bias

* Residue load: the comparators of the two stages that read the residue, and the sampling
* network of the next stage with its summing nodes and outputs held at vcm. Every latch
* gets a 1 uA pull on its losing side, so no operating point settles metastable.
.subckt residue_load inp inn t3 t5 vrefp vrefn vcm p1 p1b p2 p2b p1a p1ab p2a p2ab vdd vss
xcomph inp inn t5 t3 p2ab hia loa bita vdd vss comparator
xcompl inp inn t3 t5 p2ab hib lob bitb vdd vss comparator
xnexth inp inn t5 t3 p1ab hic loc bitc vdd vss comparator
xnextl inp inn t3 t5 p1ab hid lod bitd vdd vss comparator
xnext inp inn vcm vcm vcm vcm vss vss p1 p1b p1a p1ab p2 p2b vrefp vrefn vcm vdd vss mdac
ipullh xcomph.ob vss dc 1u
ipulll xcompl.oa vss dc 1u
ipullnh xnexth.ob vss dc 1u
ipullnl xnextl.oa vss dc 1u
.ends residue_load

* Every configuration holds its switch gates at DC, with the phase pins in the order
* p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb, the gap reset open and D = 0.
*
* Summing nodes and CMFB gates (cmc) in an amplify configuration float at DC. Each gets
* its operating point through a 1 GH inductor from a behavioural source, the summing node
* from charge conservation with equal capacitors and cmc from the refreshed capacitors.
* The inductors are open from the band's start at 1 kHz, and neither element makes noise.
* The cmc sources stop at 0.3 V, because at ff_cold the operating point otherwise settled
* with the bias node at -0.26 V, its current sunk into the source through an off CMFB switch.
* The core is flat after extraction, so its CMFB gate is xamp_cmc.

* A: stage 1 samples the input, amplifier 1 amplifies for stage 2
rrefpa vrefp_src vrefpa 50
rrefna vrefn_src vrefna 50
rcma vcm_src vcma 50
rinpa vin_src vinpa 100
rinna vin_src vinna 100
xcorea vinpa vinna outpa outna suma sumna suma sumna 0 0 0 0 vrefpa vrefna vcma iba1
+ vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 core
lsumpa suma sqpa 1e9
lsumna sumna sqna 1e9
bsumpa sqpa 0 v=(v(vcma)+v(outpa))/2
bsumna sqna 0 v=(v(vcma)+v(outna))/2
lcma xcorea.xamp_cmc cqa 1e9
bcma cqa 0 v=max(v(iba1)+(v(outpa)+v(outna))/2-v(vcma), 0.3)
xloada outpa outna t3 t5 vrefpa vrefna vcma vdd 0 0 vdd vdd 0 0 vdd vdd 0 residue_load

* B: amplifier 1 amplifies for stage 1, stage 2 samples its output
rrefpb vrefp_src vrefpb 50
rrefnb vrefn_src vrefnb 50
rcmb vcm_src vcmb 50
rinpb vin_src vinpb 100
rinnb vin_src vinnb 100
xcoreb vinpb vinnb outpb outnb sumpb sumnb sumpb sumnb 0 0 0 0 vrefpb vrefnb vcmb ibb1
+ 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 core
lsumpb sumpb sqpb 1e9
lsumnb sumnb sqnb 1e9
bsumpb sqpb 0 v=(v(vcmb)+v(outpb))/2
bsumnb sqnb 0 v=(v(vcmb)+v(outnb))/2
lcmb xcoreb.xamp_cmc cqb 1e9
bcmb cqb 0 v=max(v(ibb1)+(v(outpb)+v(outnb))/2-v(vcmb), 0.3)
xloadb outpb outnb t3 t5 vrefpb vrefnb vcmb 0 vdd vdd 0 0 vdd vdd 0 vdd 0 residue_load

* C: as B, with the outputs held by ideal sources, so stage 2 samples its own noise alone
rrefpc vrefp_src vrefpc 50
rrefnc vrefn_src vrefnc 50
rcmc vcm_src vcmc 50
rinpc vin_src vinpc 100
rinnc vin_src vinnc 100
xcorec vinpc vinnc outpc outnc sumpc sumnc sumpc sumnc 0 0 0 0 vrefpc vrefnc vcmc ibb3
+ 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 core
voutpc outpc 0 0.9
voutnc outnc 0 0.9
lsumpc sumpc sqpc 1e9
lsumnc sumnc sqnc 1e9
bsumpc sqpc 0 v=v(vcmc)
bsumnc sqnc 0 v=v(vcmc)
lcmc xcorec.xamp_cmc cqc 1e9
bcmc cqc 0 v=max(v(ibb3), 0.3)

* D: stage 3 samples an ideal source, amplifier 2 amplifies for stage 4
* The pairs carry the wire loads estimated before the pair was drawn (cw*), which its
* schematic no longer holds.
rrefpd vrefp_src vrefpd 50
rrefnd vrefn_src vrefnd 50
rcmd vcm_src vcmd 50
xpaird vcm_src vcm_src outpd outnd sumpd sumnd sumpd sumnd 0 0 0 0 vrefpd vrefnd vcmd iba2
+ vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 pair
lsumpd sumpd sqpd 1e9
lsumnd sumnd sqnd 1e9
bsumpd sqpd 0 v=(v(vcmd)+v(outpd))/2
bsumnd sqnd 0 v=(v(vcmd)+v(outnd))/2
lcmd xpaird.xamp.cmc cqd 1e9
cwspd sumpd 0 8f
cwsnd sumnd 0 8f
cwopd outpd 0 25f
cwond outnd 0 25f
bcmd cqd 0 v=max(v(iba2)+(v(outpd)+v(outnd))/2-v(vcmd), 0.3)

* E: amplifier 2 amplifies for stage 3
rrefpe vrefp_src vrefpe 50
rrefne vrefn_src vrefne 50
rcme vcm_src vcme 50
xpaire vcm_src vcm_src outpe outne sumpe sumne sumpe sumne 0 0 0 0 vrefpe vrefne vcme ibb2
+ 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 pair
lsumpe sumpe sqpe 1e9
lsumne sumne sqne 1e9
bsumpe sqpe 0 v=(v(vcme)+v(outpe))/2
bsumne sqne 0 v=(v(vcme)+v(outne))/2
lcme xpaire.xamp.cmc cqe 1e9
cwspe sumpe 0 8f
cwsne sumne 0 8f
cwope outpe 0 25f
cwone outne 0 25f
bcme cqe 0 v=max(v(ibb2)+(v(outpe)+v(outne))/2-v(vcme), 0.3)
xloade outpe outne t3 t5 vrefpe vrefne vcme 0 vdd vdd 0 0 vdd vdd 0 vdd 0 residue_load

* Sampled charge of a stage as a differential input voltage: the top plate less the mean
* of the bottom plates, since the sampling and feedback capacitors are equal. The charge on
* the top plate's parasitic capacitance is left out.
.func sampled(tp, sp, fp, tn, sn, fn) {tp-(sp+fp)/2-tn+(sn+fn)/2}

* stages 1, 2 and 3 on their own sampling networks
bq1 q1 0 v=sampled(v(xcorea.xstages_xstage1_topp), v(xcorea.xstages_xstage1_csp), v(xcorea.xstages_xstage1_cfp),
+ v(xcorea.xstages_xstage1_topn), v(xcorea.xstages_xstage1_csn), v(xcorea.xstages_xstage1_cfn))
bq2 q2 0 v=sampled(v(xcorec.xstages_xstage2_topp), v(xcorec.xstages_xstage2_csp), v(xcorec.xstages_xstage2_cfp),
+ v(xcorec.xstages_xstage2_topn), v(xcorec.xstages_xstage2_csn), v(xcorec.xstages_xstage2_cfn))
bq3 q3 0 v=sampled(v(xpaird.xstages.xodd.topp), v(xpaird.xstages.xodd.csp), v(xpaird.xstages.xodd.cfp),
+ v(xpaird.xstages.xodd.topn), v(xpaird.xstages.xodd.csn), v(xpaird.xstages.xodd.cfn))

* the next stage on each amplify configuration: stage 2 in B, stage 3 in A, stage 4 in E
bn1 n1 0 v=sampled(v(xcoreb.xstages_xstage2_topp), v(xcoreb.xstages_xstage2_csp), v(xcoreb.xstages_xstage2_cfp),
+ v(xcoreb.xstages_xstage2_topn), v(xcoreb.xstages_xstage2_csn), v(xcoreb.xstages_xstage2_cfn))
bn2 n2 0 v=sampled(v(xloada.xnext.topp), v(xloada.xnext.csp), v(xloada.xnext.cfp),
+ v(xloada.xnext.topn), v(xloada.xnext.csn), v(xloada.xnext.cfn))
bn3 n3 0 v=sampled(v(xpaire.xstages.xeven.topp), v(xpaire.xstages.xeven.csp), v(xpaire.xstages.xeven.cfp),
+ v(xpaire.xstages.xeven.topn), v(xpaire.xstages.xeven.csn), v(xpaire.xstages.xeven.cfn))

* circuit temperature in kelvin
btemp kelvin 0 v=temper+273.15

* start the outputs at vcm, cmc near the bias gate and the bias in its working state
.nodeset v(outpa)=0.9 v(outna)=0.9 v(xcorea.xamp_cmc)=0.75 v(iba1)=0.75
.nodeset v(outpb)=0.9 v(outnb)=0.9 v(xcoreb.xamp_cmc)=0.75 v(ibb1)=0.75
.nodeset v(xcorec.xamp_cmc)=0.75 v(ibb3)=0.75
.nodeset v(outpd)=0.9 v(outnd)=0.9 v(xpaird.xamp.cmc)=0.75 v(iba2)=0.75
.nodeset v(outpe)=0.9 v(outne)=0.9 v(xpaire.xamp.cmc)=0.75 v(ibb2)=0.75

* Start the precharged comparators with the strobe and both decisions low. Without this
* the operating point at ff_cold needs gmin stepping, which doubles the run time.
.nodeset v(xloada.xnexth.strobe)=0 v(xloada.hic)=0 v(xloada.loc)=0
.nodeset v(xloada.xnextl.strobe)=0 v(xloada.hid)=0 v(xloada.lod)=0
.nodeset v(xloadb.xcomph.strobe)=0 v(xloadb.hia)=0 v(xloadb.loa)=0
.nodeset v(xloadb.xcompl.strobe)=0 v(xloadb.hib)=0 v(xloadb.lob)=0
.nodeset v(xloade.xcomph.strobe)=0 v(xloade.hia)=0 v(xloade.loa)=0
.nodeset v(xloade.xcompl.strobe)=0 v(xloade.hib)=0 v(xloade.lob)=0

* Shunt every node with 1 TOhm, so the operating point needs no gmin stepping. The shunts
* make noise only below 1 Hz. KLU stays off because it breaks the noise analysis.
.options rshunt=1e12

.control
set num_threads=1

* check the operating point of each amplifier
op
foreach config a b d e
  let cm = (v(outp$config)+v(outn$config))/2
  echo "op: configuration $config, output common mode $&cm V"
  if abs(cm-0.9) gt 0.1
    echo "error: configuration $config is off its operating point"
  end
end
let kelvin = v(kelvin)
set kelvin = "$&kelvin"

* Integrate each sampled charge over 1 kHz to 100 GHz. The sampling networks roll off near
* 1 GHz, and the amplifier outputs are read through the next stage's network because their
* own nodes carry series-resistance noise that still grows by a few percent a decade there.
noise v(q1) vvin dec 10 1k 100g
set sampled1 = "$&onoise_total"
noise v(q2) vvin dec 10 1k 100g
set sampled2 = "$&onoise_total"
noise v(q3) vvin dec 10 1k 100g
set sampled3 = "$&onoise_total"
noise v(n1) vvin dec 10 1k 100g
set next1 = "$&onoise_total"
noise v(n2) vvin dec 10 1k 100g
set next2 = "$&onoise_total"
noise v(n3) vvin dec 10 1k 100g
set next3 = "$&onoise_total"

* Remove the next stage's own sampled noise, then refer to the stage input by the gain of 2.
* Stage 4 has the network of stage 3, so it takes the same sampled noise.
let power = $next1^2-$sampled2^2
let amp1 = sqrt(power*(power gt 0))/2
let power = $next2^2-$sampled3^2
let amp2 = sqrt(power*(power gt 0))/2
let power = $next3^2-$sampled3^2
let amp3 = sqrt(power*(power gt 0))/2

* combine each stage
let stage1 = sqrt($sampled1^2+amp1^2)
let stage2 = sqrt($sampled2^2+amp2^2)
let pair = sqrt($sampled3^2+amp3^2)

* Reference kT/C of both sides on Cs + Cf, 400 fF in stage 1 and 200 fF in the others. The
* sampled figures come out up to a fifth below it, because the kit's thermal noise model
* gives a switch at zero Vds about 0.8 of 4kT/R, and because the top plate's parasitic
* charge is left out.
let ktc1 = sqrt(2*1.380649e-23*$kelvin/400e-15)
let ktc2 = sqrt(2*1.380649e-23*$kelvin/200e-15)

* A probe on a node name that the netlist lacks reads zero noise, so flag any part far low
let low = ($sampled1 lt ktc1/4) + ($sampled2 lt ktc2/4) + ($sampled3 lt ktc2/4)
let low = low + (amp1 lt ktc1/4) + (amp2 lt ktc2/4) + (amp3 lt ktc2/4)
if low gt 0
  echo "error: a sampled or amplifier part is under a quarter of kT/C"
end

* report
echo "noise_stage1_v = $&stage1"
echo "noise_stage2_v = $&stage2"
echo "noise_pair_v = $&pair"
echo "sampled_stage1_v = $sampled1"
echo "sampled_stage2_v = $sampled2"
echo "sampled_pair_v = $sampled3"
echo "amplifier_stage1_v = $&amp1"
echo "amplifier_stage2_v = $&amp2"
echo "amplifier_pair_v = $&amp3"
echo "ktc_stage1_v = $&ktc1"
echo "ktc_stage2_v = $&ktc2"
echo "ktc_pair_v = $&ktc2"
echo "temperature_k = $kelvin"
.endc
