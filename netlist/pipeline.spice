* Pipeline analog top
.subckt pipeline vinp vinn vrefp vrefn vcm clk slow b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd vss

* bias, phases and reference taps
xbias slow ib1 ib2 ib3 vdd vss bias
xphases clk p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss phases
xladder vrefp vrefn t2 t3 t4 t5 t6 vss ladder

* amplifier 1 with stages 1 and 2, then the two pairs
xcore vinp vinn res1p res1n sum1p sum1n sum1p sum1n hi1 lo1 hi2 lo2 vrefp vrefn vcm ib1 p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss core
xpair34 res1p res1n res2p res2n sum2p sum2n sum2p sum2n hi3 lo3 hi4 lo4 vrefp vrefn vcm ib2 p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss pair
xpair56 res2p res2n res3p res3n sum3p sum3n sum3p sum3n hi5 lo5 hi6 lo6 vrefp vrefn vcm ib3 p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss pair

* stage comparators at +Vref/4 (t5, t3) and -Vref/4 (t3, t5)
xcomp1h vinp vinn t5 t3 p1ab hi1 nc1h b0 vdd vss comparator
xcomp1l vinp vinn t3 t5 p1ab nc1l lo1 b1 vdd vss comparator
xcomp2h res1p res1n t5 t3 p2ab hi2 nc2h b2 vdd vss comparator
xcomp2l res1p res1n t3 t5 p2ab nc2l lo2 b3 vdd vss comparator
xcomp3h res1p res1n t5 t3 p1ab hi3 nc3h b4 vdd vss comparator
xcomp3l res1p res1n t3 t5 p1ab nc3l lo3 b5 vdd vss comparator
xcomp4h res2p res2n t5 t3 p2ab hi4 nc4h b6 vdd vss comparator
xcomp4l res2p res2n t3 t5 p2ab nc4l lo4 b7 vdd vss comparator
xcomp5h res2p res2n t5 t3 p1ab hi5 nc5h b8 vdd vss comparator
xcomp5l res2p res2n t3 t5 p1ab nc5l lo5 b9 vdd vss comparator
xcomp6h res3p res3n t5 t3 p2ab hi6 nc6h b10 vdd vss comparator
xcomp6l res3p res3n t3 t5 p2ab nc6l lo6 b11 vdd vss comparator

* flash on the stage 6 residue
xflash res3p res3n t2 t4 t6 p1ab b12 b13 b14 vdd vss flash

* wire estimates
cwvinp vinp vss 30f
cwvinn vinn vss 30f
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwt3 t3 vss 20f
cwt5 t5 vss 20f

* Wire loads of the two pairs, estimated before the pair was drawn. The pair's schematic no
* longer holds them because LVS refuses ideal elements, and they stay here until the
* converter's benches simulate the extracted pair.
cwsum2p sum2p vss 8f
cwsum2n sum2n vss 8f
cwres2p res2p vss 25f
cwres2n res2n vss 25f
cwsum3p sum3p vss 8f
cwsum3n sum3n vss 8f
cwres3p res3p vss 25f
cwres3n res3n vss 25f
.ends pipeline
