* Dual-pair StrongARM comparator with NAND SR latch
.subckt comparator inp inn refp refn clk hi lo bit vdd vss

* Strobe delay
* Delay the strobe by about 0.7 ns, so the sampling stage's top plates are open before the
* latch kicks back into the residue. On the bare edge the kick moved the sampled residue by
* about 9 mV. The long-channel inverter into 25 fF sets the delay, the second restores the edge.
xdln clkd clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdlp clkd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* 25 fF
xdlc clkd vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
* drives the two tails and four precharge devices, 6 um of gate
xdrn strobe clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrp strobe clkd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Tail switches
* Give each pair its own tail because a shared tail hands more current to the
* pair at the higher common mode. 50 mV of input common mode then moved the trip
* point by 40 mV, against 26 mV with split tails. 1 um each decides in 1 ns at ss_hot.
xtaili taili strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtailr tailr strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Input pairs
* Side a sums inp and refn and side b sums inn and refp, so oa falls first
* when (inp - inn) > (refp - refn).
* 4 um^2 of regular Vt a device holds the pairs to 3.4 mV of offset (sigma).
* L=1 rather than 8/0.5 lowers offset, kickback and energy, at 0.2 ns of delay.
xinp xa inp taili vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrefn xa refn tailr vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinn xb inn taili vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrefp xb refp tailr vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Cross-coupled latch
* 0.45 um^2 a device keeps the latch share of the offset near 2 mV (sigma).
xna oa ob xa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58
xnb ob oa xb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58
xpa oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58
xpb ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58

* Precharge
* xa and xb are precharged too, so no charge from the last decision remains.
* 1/0.15 restores every node well within the 125 ns reset.
xpoa oa strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpob ob strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpxa xa strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpxb xb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Decision outputs
* NMOS twice the PMOS width puts the switching point low, so the losing output
* stays under vdd/2 while both latch outputs sag near metastability.
xhin hi oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhip hi oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlon lo ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlop lo ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Latch drive
* Hang the SR latch on hi and lo, never on oa and ob, because its gate
* capacitance follows the stored bit and gave the latch 6 mV of hysteresis.
* Minimum inverters add the least load to hi and lo.
xsetn setn hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsetp setn hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclrn clrn lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclrp clrn lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* NAND SR latch
* setn low sets bit and clrn low clears it, and both stay high through reset.
* 1/0.15 devices drive the 5 fF capture load in well under 1 ns.
xsna1 bit setn sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsna2 sa bitb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspa1 bit setn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspa2 bit bitb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnb1 bitb clrn sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnb2 sb bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspb1 bitb clrn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspb2 bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends comparator
