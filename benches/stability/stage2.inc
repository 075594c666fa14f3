* Stability bench, stage 2: the amplifier in its configuration, its stage network and
* load, and the same around the probed copy (benches/stability.sp)
* It amplifies with p1 high.
xbias slow ib ibx2 ibx3 vdd 0 bias
xbiasc slow cib cibx2 cibx3 vdd 0 bias
xcore vcm vcm rp rn sp sn gp gn 0 0 0 0 vrefp vrefn vcm ib vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 core
lcm xcore.xamp.cmc cq 1e9
etail tail 0 xcore.xamp.tail 0 1
.nodeset v(xcore.xamp.cmc)=0.75
vchecked checked 0 0
xload rp rn t3 t5 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd vdd 0 mid_load
ilatch1 xload.xcomph.ob 0 dc 1u
ilatch2 xload.xcompl.oa 0 dc 1u
* probed copy
xcamp csn csp crp crn vcm cib vdd 0 0 vdd 0 vdd vdd 0 pl plg cm cmg ota_probe
xcnet vcm vcm csp csn crp crn 0 0 0 0 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 core_stages
ccwsp csp 0 8f
ccwsn csn 0 8f
ccwop crp 0 25f
ccwon crn 0 25f
xcload crp crn t3 t5 vrefp vrefn vcm vdd 0 0 vdd vdd 0 0 vdd vdd 0 mid_load
iclatch1 xcload.xcomph.ob 0 dc 1u
iclatch2 xcload.xcompl.oa 0 dc 1u
