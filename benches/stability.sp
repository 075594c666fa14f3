Loop stability of the shared amplifiers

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
* current into the copy and into the amplifier and leaves pm_cm_deg out when they differ.
.include benches/ota_probe.inc

* bias, one block for the three amplifiers of each phase
xbiasa slow iba1 iba2 iba3 vdd 0 bias
xbiasb slow ibb1 ibb2 ibb3 vdd 0 bias

* Every configuration below has its own amplifier, stages and load, with the switch gates
* held at DC. Phase pins go in the order p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb. Stages 1, 3
* and 5 amplify with p2 high, stages 2, 4 and 6 with p1 high, and the gap reset is open.
*
* Probes vdp and vdn open the differential loop at the amplifier inputs, and idp and idn
* inject Tian's test current on the summing side. In stages 3 to 6, igp and igc drive the
* check current for the probed copy into the amplifier's pld and cmc.
*
* The summing nodes and the CMFB gate node (cmc) float at DC. Each gets its operating point
* through a 1 GH inductor from a behavioural source: the summing node the value that charge
* conservation gives with equal Cs and Cf and D = 0, and cmc the value that the switched
* capacitors give once refreshed. The inductors are open over the swept band, which starts
* at 10 kHz, so the loops see only the circuit.

* Stages 1 and 2 are the drawn core, whose loop opens between the stage side (sump, sumn)
* and the amplifier side (ampp, ampn) of its summing nodes.
*
* Stages 3 to 6 sit on the pair's schematic stage network, which carries no wiring since
* the pair is drawn. Their summing nodes and outputs get the wire loads estimated before
* it was drawn (cw*, 8 fF and 25 fF), which will become the extracted pair's figures.

* stage 1
xcore1 vcm vcm rp1 rn1 sp1 sn1 gp1 gn1 0 0 0 0 vrefp vrefn vcm iba1 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 core
vdp1 sp1 gp1 dc 0 ac 0
vdn1 sn1 gn1 dc 0 ac 0
idp1 0 sp1 dc 0 ac 0
idn1 0 sn1 dc 0 ac 0
lsp1 sp1 qp1 1e9
lsn1 sn1 qn1 1e9
bsp1 qp1 0 v=(v(vcm)+v(rp1))/2
bsn1 qn1 0 v=(v(vcm)+v(rn1))/2
lcm1 xcore1.xamp.cmc cq1 1e9
bcm1 cq1 0 v=v(iba1)+(v(rp1)+v(rn1))/2-v(vcm)
xload1 rp1 rn1 t3 t5 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 vdd 0 mid_load

* stage 2
xcore2 vcm vcm rp2 rn2 sp2 sn2 gp2 gn2 0 0 0 0 vrefp vrefn vcm ibb1 vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 core
vdp2 sp2 gp2 dc 0 ac 0
vdn2 sn2 gn2 dc 0 ac 0
idp2 0 sp2 dc 0 ac 0
idn2 0 sn2 dc 0 ac 0
lsp2 sp2 qp2 1e9
lsn2 sn2 qn2 1e9
bsp2 qp2 0 v=(v(vcm)+v(rp2))/2
bsn2 qn2 0 v=(v(vcm)+v(rn2))/2
lcm2 xcore2.xamp.cmc cq2 1e9
bcm2 cq2 0 v=v(ibb1)+(v(rp2)+v(rn2))/2-v(vcm)
xload2 rp2 rn2 t3 t5 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd vdd 0 mid_load

* stage 3
xamp3 gn3 gp3 rp3 rn3 vcm iba2 0 vdd vdd 0 0 vdd vdd 0 ota
vdp3 sp3 gp3 dc 0 ac 0
vdn3 sn3 gn3 dc 0 ac 0
idp3 0 sp3 dc 0 ac 0
idn3 0 sn3 dc 0 ac 0
igp3 0 xamp3.pld dc 0 ac 0
igc3 0 xamp3.cmc dc 0 ac 0
lsp3 sp3 qp3 1e9
lsn3 sn3 qn3 1e9
bsp3 qp3 0 v=(v(vcm)+v(rp3))/2
bsn3 qn3 0 v=(v(vcm)+v(rn3))/2
lcm3 xamp3.cmc cq3 1e9
bcm3 cq3 0 v=v(iba2)+(v(rp3)+v(rn3))/2-v(vcm)
xnet3 vcm vcm sp3 sn3 rp3 rn3 0 0 0 0 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 pair_stages
cwsp3 sp3 0 8f
cwsn3 sn3 0 8f
cwop3 rp3 0 25f
cwon3 rn3 0 25f
xload3 rp3 rn3 t3 t5 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 vdd 0 mid_load

* stage 4
xamp4 gn4 gp4 rp4 rn4 vcm ibb2 vdd 0 0 vdd 0 vdd vdd 0 ota
vdp4 sp4 gp4 dc 0 ac 0
vdn4 sn4 gn4 dc 0 ac 0
idp4 0 sp4 dc 0 ac 0
idn4 0 sn4 dc 0 ac 0
igp4 0 xamp4.pld dc 0 ac 0
igc4 0 xamp4.cmc dc 0 ac 0
lsp4 sp4 qp4 1e9
lsn4 sn4 qn4 1e9
bsp4 qp4 0 v=(v(vcm)+v(rp4))/2
bsn4 qn4 0 v=(v(vcm)+v(rn4))/2
lcm4 xamp4.cmc cq4 1e9
bcm4 cq4 0 v=v(ibb2)+(v(rp4)+v(rn4))/2-v(vcm)
xnet4 vcm vcm sp4 sn4 rp4 rn4 0 0 0 0 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 pair_stages
cwsp4 sp4 0 8f
cwsn4 sn4 0 8f
cwop4 rp4 0 25f
cwon4 rn4 0 25f
xload4 rp4 rn4 t3 t5 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd vdd 0 mid_load

* stage 5
xamp5 gn5 gp5 rp5 rn5 vcm iba3 0 vdd vdd 0 0 vdd vdd 0 ota
vdp5 sp5 gp5 dc 0 ac 0
vdn5 sn5 gn5 dc 0 ac 0
idp5 0 sp5 dc 0 ac 0
idn5 0 sn5 dc 0 ac 0
igp5 0 xamp5.pld dc 0 ac 0
igc5 0 xamp5.cmc dc 0 ac 0
lsp5 sp5 qp5 1e9
lsn5 sn5 qn5 1e9
bsp5 qp5 0 v=(v(vcm)+v(rp5))/2
bsn5 qn5 0 v=(v(vcm)+v(rn5))/2
lcm5 xamp5.cmc cq5 1e9
bcm5 cq5 0 v=v(iba3)+(v(rp5)+v(rn5))/2-v(vcm)
xnet5 vcm vcm sp5 sn5 rp5 rn5 0 0 0 0 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 pair_stages
cwsp5 sp5 0 8f
cwsn5 sn5 0 8f
cwop5 rp5 0 25f
cwon5 rn5 0 25f
xload5 rp5 rn5 t2 t3 t4 t5 t6 vdd 0 vdd 0 last_load

* stage 6
xamp6 gn6 gp6 rp6 rn6 vcm ibb3 vdd 0 0 vdd 0 vdd vdd 0 ota
vdp6 sp6 gp6 dc 0 ac 0
vdn6 sn6 gn6 dc 0 ac 0
idp6 0 sp6 dc 0 ac 0
idn6 0 sn6 dc 0 ac 0
igp6 0 xamp6.pld dc 0 ac 0
igc6 0 xamp6.cmc dc 0 ac 0
lsp6 sp6 qp6 1e9
lsn6 sn6 qn6 1e9
bsp6 qp6 0 v=(v(vcm)+v(rp6))/2
bsn6 qn6 0 v=(v(vcm)+v(rn6))/2
lcm6 xamp6.cmc cq6 1e9
bcm6 cq6 0 v=v(ibb3)+(v(rp6)+v(rn6))/2-v(vcm)
xnet6 vcm vcm sp6 sn6 rp6 rn6 0 0 0 0 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 pair_stages
cwsp6 sp6 0 8f
cwsn6 sn6 0 8f
cwop6 rp6 0 25f
cwon6 rn6 0 25f
xload6 rp6 rn6 t2 t3 t4 t5 t6 0 vdd vdd 0 last_load

* The same configurations around the probed copy, with bias blocks of their own so the two
* sets do not couple. Probe vpl opens the first-stage CM loop, vcg the output CMFB.
*
* The copy of amplifier 1 (stages 1 and 2) sits on the schematic stage network with the wire
* loads that were estimated before the core was drawn (cw*), because the drawn core has no
* port on pld or cmc to open. Its common-mode margins are the schematic's.
xbiasc slow ibca1 ibca2 ibca3 vdd 0 bias
xbiasd slow ibcb1 ibcb2 ibcb3 vdd 0 bias

* stage 1, probed copy
xcamp1 csn1 csp1 crp1 crn1 vcm ibca1 0 vdd vdd 0 0 vdd vdd 0 pl1 plg1 cm1 cmg1 ota_probe
vpl1 pl1 plg1 dc 0 ac 0
ipl1 0 pl1 dc 0 ac 0
vcg1 cm1 cmg1 dc 0 ac 0
icg1 0 cm1 dc 0 ac 0
lcsp1 csp1 cqp1 1e9
lcsn1 csn1 cqn1 1e9
bcsp1 cqp1 0 v=(v(vcm)+v(crp1))/2
bcsn1 cqn1 0 v=(v(vcm)+v(crn1))/2
lccm1 cm1 ccq1 1e9
bccm1 ccq1 0 v=v(ibca1)+(v(crp1)+v(crn1))/2-v(vcm)
xcnet1 vcm vcm csp1 csn1 crp1 crn1 0 0 0 0 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 core_stages
cwsp1 csp1 0 8f
cwsn1 csn1 0 8f
cwop1 crp1 0 25f
cwon1 crn1 0 25f
xcload1 crp1 crn1 t3 t5 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 vdd 0 mid_load

* stage 2, probed copy
xcamp2 csn2 csp2 crp2 crn2 vcm ibcb1 vdd 0 0 vdd 0 vdd vdd 0 pl2 plg2 cm2 cmg2 ota_probe
vpl2 pl2 plg2 dc 0 ac 0
ipl2 0 pl2 dc 0 ac 0
vcg2 cm2 cmg2 dc 0 ac 0
icg2 0 cm2 dc 0 ac 0
lcsp2 csp2 cqp2 1e9
lcsn2 csn2 cqn2 1e9
bcsp2 cqp2 0 v=(v(vcm)+v(crp2))/2
bcsn2 cqn2 0 v=(v(vcm)+v(crn2))/2
lccm2 cm2 ccq2 1e9
bccm2 ccq2 0 v=v(ibcb1)+(v(crp2)+v(crn2))/2-v(vcm)
xcnet2 vcm vcm csp2 csn2 crp2 crn2 0 0 0 0 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 core_stages
cwsp2 csp2 0 8f
cwsn2 csn2 0 8f
cwop2 crp2 0 25f
cwon2 crn2 0 25f
xcload2 crp2 crn2 t3 t5 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd vdd 0 mid_load

* stage 3, probed copy
xcamp3 csn3 csp3 crp3 crn3 vcm ibca2 0 vdd vdd 0 0 vdd vdd 0 pl3 plg3 cm3 cmg3 ota_probe
vpl3 pl3 plg3 dc 0 ac 0
ipl3 0 pl3 dc 0 ac 0
vcg3 cm3 cmg3 dc 0 ac 0
icg3 0 cm3 dc 0 ac 0
lcsp3 csp3 cqp3 1e9
lcsn3 csn3 cqn3 1e9
bcsp3 cqp3 0 v=(v(vcm)+v(crp3))/2
bcsn3 cqn3 0 v=(v(vcm)+v(crn3))/2
lccm3 cm3 ccq3 1e9
bccm3 ccq3 0 v=v(ibca2)+(v(crp3)+v(crn3))/2-v(vcm)
xcnet3 vcm vcm csp3 csn3 crp3 crn3 0 0 0 0 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 pair_stages
ccwsp3 csp3 0 8f
ccwsn3 csn3 0 8f
ccwop3 crp3 0 25f
ccwon3 crn3 0 25f
xcload3 crp3 crn3 t3 t5 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 vdd 0 mid_load

* stage 4, probed copy
xcamp4 csn4 csp4 crp4 crn4 vcm ibcb2 vdd 0 0 vdd 0 vdd vdd 0 pl4 plg4 cm4 cmg4 ota_probe
vpl4 pl4 plg4 dc 0 ac 0
ipl4 0 pl4 dc 0 ac 0
vcg4 cm4 cmg4 dc 0 ac 0
icg4 0 cm4 dc 0 ac 0
lcsp4 csp4 cqp4 1e9
lcsn4 csn4 cqn4 1e9
bcsp4 cqp4 0 v=(v(vcm)+v(crp4))/2
bcsn4 cqn4 0 v=(v(vcm)+v(crn4))/2
lccm4 cm4 ccq4 1e9
bccm4 ccq4 0 v=v(ibcb2)+(v(crp4)+v(crn4))/2-v(vcm)
xcnet4 vcm vcm csp4 csn4 crp4 crn4 0 0 0 0 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 pair_stages
ccwsp4 csp4 0 8f
ccwsn4 csn4 0 8f
ccwop4 crp4 0 25f
ccwon4 crn4 0 25f
xcload4 crp4 crn4 t3 t5 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd vdd 0 mid_load

* stage 5, probed copy
xcamp5 csn5 csp5 crp5 crn5 vcm ibca3 0 vdd vdd 0 0 vdd vdd 0 pl5 plg5 cm5 cmg5 ota_probe
vpl5 pl5 plg5 dc 0 ac 0
ipl5 0 pl5 dc 0 ac 0
vcg5 cm5 cmg5 dc 0 ac 0
icg5 0 cm5 dc 0 ac 0
lcsp5 csp5 cqp5 1e9
lcsn5 csn5 cqn5 1e9
bcsp5 cqp5 0 v=(v(vcm)+v(crp5))/2
bcsn5 cqn5 0 v=(v(vcm)+v(crn5))/2
lccm5 cm5 ccq5 1e9
bccm5 ccq5 0 v=v(ibca3)+(v(crp5)+v(crn5))/2-v(vcm)
xcnet5 vcm vcm csp5 csn5 crp5 crn5 0 0 0 0 vrefp vrefn vcm 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 pair_stages
ccwsp5 csp5 0 8f
ccwsn5 csn5 0 8f
ccwop5 crp5 0 25f
ccwon5 crn5 0 25f
xcload5 crp5 crn5 t2 t3 t4 t5 t6 vdd 0 vdd 0 last_load

* stage 6, probed copy
xcamp6 csn6 csp6 crp6 crn6 vcm ibcb3 vdd 0 0 vdd 0 vdd vdd 0 pl6 plg6 cm6 cmg6 ota_probe
vpl6 pl6 plg6 dc 0 ac 0
ipl6 0 pl6 dc 0 ac 0
vcg6 cm6 cmg6 dc 0 ac 0
icg6 0 cm6 dc 0 ac 0
lcsp6 csp6 cqp6 1e9
lcsn6 csn6 cqn6 1e9
bcsp6 cqp6 0 v=(v(vcm)+v(crp6))/2
bcsn6 cqn6 0 v=(v(vcm)+v(crn6))/2
lccm6 cm6 ccq6 1e9
bccm6 ccq6 0 v=v(ibcb3)+(v(crp6)+v(crn6))/2-v(vcm)
xcnet6 vcm vcm csp6 csn6 crp6 crn6 0 0 0 0 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 pair_stages
ccwsp6 csp6 0 8f
ccwsn6 csn6 0 8f
ccwop6 crp6 0 25f
ccwon6 crn6 0 25f
xcload6 crp6 crn6 t2 t3 t4 t5 t6 0 vdd vdd 0 last_load

* Start the outputs at vcm and cmc near the bias gate
.nodeset v(rp1)=0.9 v(rn1)=0.9 v(xcore1.xamp.cmc)=0.75
.nodeset v(rp2)=0.9 v(rn2)=0.9 v(xcore2.xamp.cmc)=0.75
.nodeset v(rp3)=0.9 v(rn3)=0.9 v(xamp3.cmc)=0.75
.nodeset v(rp4)=0.9 v(rn4)=0.9 v(xamp4.cmc)=0.75
.nodeset v(rp5)=0.9 v(rn5)=0.9 v(xamp5.cmc)=0.75
.nodeset v(rp6)=0.9 v(rn6)=0.9 v(xamp6.cmc)=0.75
.nodeset v(crp1)=0.9 v(crn1)=0.9 v(cm1)=0.75 v(cmg1)=0.75
.nodeset v(crp2)=0.9 v(crn2)=0.9 v(cm2)=0.75 v(cmg2)=0.75
.nodeset v(crp3)=0.9 v(crn3)=0.9 v(cm3)=0.75 v(cmg3)=0.75
.nodeset v(crp4)=0.9 v(crn4)=0.9 v(cm4)=0.75 v(cmg4)=0.75
.nodeset v(crp5)=0.9 v(crn5)=0.9 v(cm5)=0.75 v(cmg5)=0.75
.nodeset v(crp6)=0.9 v(crn6)=0.9 v(cm6)=0.75 v(cmg6)=0.75

* Pull the low side of every evaluating latch with 1 uA, so the operating point cannot settle
* metastable. An ideal current source adds no admittance to the ac analysis.
ilatch1 xload1.xnexth.ob 0 dc 1u
ilatch2 xload1.xnextl.oa 0 dc 1u
ilatch3 xload3.xnexth.ob 0 dc 1u
ilatch4 xload3.xnextl.oa 0 dc 1u
ilatch5 xload2.xcomph.ob 0 dc 1u
ilatch6 xload2.xcompl.oa 0 dc 1u
ilatch7 xload4.xcomph.ob 0 dc 1u
ilatch8 xload4.xcompl.oa 0 dc 1u
ilatch9 xload6.xcomph.ob 0 dc 1u
ilatch10 xload6.xcompl.oa 0 dc 1u
ilatch11 xload5.xflash.xlow.oa 0 dc 1u
ilatch12 xload5.xflash.xmid.oa 0 dc 1u
ilatch13 xload5.xflash.xhigh.ob 0 dc 1u
iclatch1 xcload1.xnexth.ob 0 dc 1u
iclatch2 xcload1.xnextl.oa 0 dc 1u
iclatch3 xcload3.xnexth.ob 0 dc 1u
iclatch4 xcload3.xnextl.oa 0 dc 1u
iclatch5 xcload2.xcomph.ob 0 dc 1u
iclatch6 xcload2.xcompl.oa 0 dc 1u
iclatch7 xcload4.xcomph.ob 0 dc 1u
iclatch8 xcload4.xcompl.oa 0 dc 1u
iclatch9 xcload6.xcomph.ob 0 dc 1u
iclatch10 xcload6.xcompl.oa 0 dc 1u
iclatch11 xcload5.xflash.xlow.oa 0 dc 1u
iclatch12 xcload5.xflash.xmid.oa 0 dc 1u
iclatch13 xcload5.xflash.xhigh.ob 0 dc 1u

* Tie every node to ground through 1 TOhm, so the operating point converges by Newton alone.
* Without it ngspice spent about 25 s a solution in gmin stepping, five solutions a run.
.options klu rshunt=1e12

.control
set num_threads=1
save
+ v(sp1) v(sn1) v(gp1) v(gn1) vdp1#branch vdn1#branch v(xcore1.xamp.tail)
+ v(pl1) v(plg1) vpl1#branch v(cm1) v(cmg1) vcg1#branch
+ v(sp2) v(sn2) v(gp2) v(gn2) vdp2#branch vdn2#branch v(xcore2.xamp.tail)
+ v(pl2) v(plg2) vpl2#branch v(cm2) v(cmg2) vcg2#branch
+ v(sp3) v(sn3) v(gp3) v(gn3) vdp3#branch vdn3#branch v(xamp3.tail)
+ v(pl3) v(plg3) vpl3#branch v(cm3) v(cmg3) vcg3#branch v(xamp3.pld) v(xamp3.cmc)
+ v(sp4) v(sn4) v(gp4) v(gn4) vdp4#branch vdn4#branch v(xamp4.tail)
+ v(pl4) v(plg4) vpl4#branch v(cm4) v(cmg4) vcg4#branch v(xamp4.pld) v(xamp4.cmc)
+ v(sp5) v(sn5) v(gp5) v(gn5) vdp5#branch vdn5#branch v(xamp5.tail)
+ v(pl5) v(plg5) vpl5#branch v(cm5) v(cmg5) vcg5#branch v(xamp5.pld) v(xamp5.cmc)
+ v(sp6) v(sn6) v(gp6) v(gn6) vdp6#branch vdn6#branch v(xamp6.tail)
+ v(pl6) v(plg6) vpl6#branch v(cm6) v(cmg6) vcg6#branch v(xamp6.pld) v(xamp6.cmc)

* Find the smallest tail voltage at the operating point
op
let tail = v(xcore1.xamp.tail)
if v(xcore2.xamp.tail) < tail
  let tail = v(xcore2.xamp.tail)
end
if v(xamp3.tail) < tail
  let tail = v(xamp3.tail)
end
if v(xamp4.tail) < tail
  let tail = v(xamp4.tail)
end
if v(xamp5.tail) < tail
  let tail = v(xamp5.tail)
end
if v(xamp6.tail) < tail
  let tail = v(xamp6.tail)
end
let tail_mv = tail*1000
echo "tail_mv = $&tail_mv"

* Inject the test voltages: differential loop of the amplifiers, first-stage CM loop of the copies
foreach k 1 2 3 4 5 6
  alter vdp$k acmag = 1
  alter vdn$k acmag = 1
  alter vdn$k acphase = 180
  alter vpl$k acmag = 1
end
ac dec 20 10k 3g

* Inject the differential test currents and the test voltage of the output CMFB
foreach k 1 2 3 4 5 6
  alter vdp$k acmag = 0
  alter vdn$k acmag = 0
  alter vpl$k acmag = 0
  alter idp$k acmag = 1
  alter idn$k acmag = 1
  alter idn$k acphase = 180
  alter vcg$k acmag = 1
end
ac dec 20 10k 3g

* Inject the first-stage CM test current into the copies and into the amplifiers
foreach k 1 2 3 4 5 6
  alter idp$k acmag = 0
  alter idn$k acmag = 0
  alter vcg$k acmag = 0
  alter ipl$k acmag = 1
end
foreach k 3 4 5 6
  alter igp$k acmag = 1
end
ac dec 20 10k 3g

* Inject the output CMFB test current into the copies and into the amplifiers
foreach k 1 2 3 4 5 6
  alter ipl$k acmag = 0
  alter icg$k acmag = 1
end
foreach k 3 4 5 6
  alter igp$k acmag = 0
  alter igc$k acmag = 1
end
ac dec 20 10k 3g

* Collect the voltage and current ratios of Tian's method
setplot ac1
foreach k 1 2 3 4 5 6
  let tvdm$k = -(v(sp$k)-v(sn$k))/(v(gp$k)-v(gn$k))
  let tvpl$k = -v(pl$k)/v(plg$k)
end
setplot ac2
foreach k 1 2 3 4 5 6
  let iy = i(vdp$k)-i(vdn$k)
  let tidm$k = (2-iy)/iy
  let tvcm$k = -v(cm$k)/v(cmg$k)
end
setplot ac3
foreach k 1 2 3 4 5 6
  let tipl$k = (1-i(vpl$k))/i(vpl$k)
end
setplot ac4
foreach k 1 2 3 4 5 6
  let ticm$k = (1-i(vcg$k))/i(vcg$k)
  let tdm$k = (ac1.tvdm$k * ac2.tidm$k - 1)/(ac1.tvdm$k + ac2.tidm$k + 2)
  let tpl$k = (ac1.tvpl$k * ac3.tipl$k - 1)/(ac1.tvpl$k + ac3.tipl$k + 2)
  let tcm$k = (ac2.tvcm$k * ticm$k - 1)/(ac2.tvcm$k + ticm$k + 2)
end

* Check that the copy answers the test current as the amplifier does, stages 3 to 6
let worst = 0
let gap = vecmax(abs(ac3.v(xamp3.pld)-ac3.v(pl3))/abs(ac3.v(pl3)))
if gap > worst
  let worst = gap
end
let gap = vecmax(abs(ac4.v(xamp3.cmc)-ac4.v(cm3))/abs(ac4.v(cm3)))
if gap > worst
  let worst = gap
end
let gap = vecmax(abs(ac3.v(xamp4.pld)-ac3.v(pl4))/abs(ac3.v(pl4)))
if gap > worst
  let worst = gap
end
let gap = vecmax(abs(ac4.v(xamp4.cmc)-ac4.v(cm4))/abs(ac4.v(cm4)))
if gap > worst
  let worst = gap
end
let gap = vecmax(abs(ac3.v(xamp5.pld)-ac3.v(pl5))/abs(ac3.v(pl5)))
if gap > worst
  let worst = gap
end
let gap = vecmax(abs(ac4.v(xamp5.cmc)-ac4.v(cm5))/abs(ac4.v(cm5)))
if gap > worst
  let worst = gap
end
let gap = vecmax(abs(ac3.v(xamp6.pld)-ac3.v(pl6))/abs(ac3.v(pl6)))
if gap > worst
  let worst = gap
end
let gap = vecmax(abs(ac4.v(xamp6.cmc)-ac4.v(cm6))/abs(ac4.v(cm6)))
if gap > worst
  let worst = gap
end
echo "probed copy against ota: largest relative difference $&worst"

* Take the phase margin at every unity-gain crossing of each loop, and keep the smallest
foreach name tdm1 tdm2 tdm3 tdm4 tdm5 tdm6 tpl1 tpl2 tpl3 tpl4 tpl5 tpl6 tcm1 tcm2 tcm3 tcm4 tcm5 tcm6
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

* Report
echo "pm_stage1_deg = $&pmtdm1"
echo "pm_stage2_deg = $&pmtdm2"
echo "pm_stage3_deg = $&pmtdm3"
echo "pm_stage4_deg = $&pmtdm4"
echo "pm_stage5_deg = $&pmtdm5"
echo "pm_stage6_deg = $&pmtdm6"
let ugf = fctdm1/1e6
echo "ugf_mhz = $&ugf"
let pmcm = pmtpl1
foreach name tpl2 tpl3 tpl4 tpl5 tpl6 tcm1 tcm2 tcm3 tcm4 tcm5 tcm6
  if pm$name < pmcm
    let pmcm = pm$name
  end
end
* Leave pm_cm_deg out when the copy has drifted from ota.spice, so the row fails
if worst < 1e-4
  echo "pm_cm_deg = $&pmcm"
else
  echo "the probed copy differs from netlist/ota.spice: update it"
end
.endc
.end
