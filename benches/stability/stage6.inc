* Stability bench, stage 6: the amplifier in its configuration, its stage network and
* load, and the same around the probed copy (benches/stability.sp)
* It amplifies with p1 high.
xbias slow ibx1 ibx2 ib vdd 0 bias
xbiasc slow cibx1 cibx2 cib vdd 0 bias
xamp gn gp rp rn vcm ib vdd 0 0 vdd 0 vdd vdd 0 ota
xnet vcm vcm sp sn rp rn 0 0 0 0 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 pair_stages
cwsp sp 0 8f
cwsn sn 0 8f
cwop rp 0 25f
cwon rn 0 25f
lcm xamp.cmc cq 1e9
etail tail 0 xamp.tail 0 1
.nodeset v(xamp.cmc)=0.75
igp 0 xamp.pld dc 0 ac 0
igc 0 xamp.cmc dc 0 ac 0
epld pld 0 xamp.pld 0 1
ecmc cmc 0 xamp.cmc 0 1
vchecked checked 0 1
xload rp rn t2 t3 t4 t5 t6 0 vdd vdd 0 last_load
ilatch1 xload.xcomph.ob 0 dc 1u
ilatch2 xload.xcompl.oa 0 dc 1u
* probed copy
xcamp csn csp crp crn vcm cib vdd 0 0 vdd 0 vdd vdd 0 pl plg cm cmg ota_probe
xcnet vcm vcm csp csn crp crn 0 0 0 0 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 pair_stages
ccwsp csp 0 8f
ccwsn csn 0 8f
ccwop crp 0 25f
ccwon crn 0 25f
xcload crp crn t2 t3 t4 t5 t6 0 vdd vdd 0 last_load
iclatch1 xcload.xcomph.ob 0 dc 1u
iclatch2 xcload.xcompl.oa 0 dc 1u
