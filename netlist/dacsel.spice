* 1.5-bit DAC reference selection
.subckt dacsel botp botn hi lo pa pab vrefp vrefn vcm vdd vss

* select decode, minimum gates for about 10 fF of switch gates each
xhin hib hi vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xhip hib hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
xlon lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xlop lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18

* midscale when neither comparator fired, so reset means D = 0
xzn1 mid hi vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xzn2 mid lo vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
* series PMOS of the NOR doubled
xzp1 zx hi vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
xzp2 mid lo zx vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
xmin midb mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xmip midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18

* plate to the selected level during the amplify phase
xsp botp dacp pa pab vdd vss tgate
xsn botn dacn pa pab vdd vss tgate

* D = +1
xhp dacp vrefp hi hib vdd vss tgate
xhn dacn vrefn hi hib vdd vss tgate

* D = -1
xlp dacp vrefn lo lob vdd vss tgate
xln dacn vrefp lo lob vdd vss tgate

* D = 0
xmp dacp vcm mid midb vdd vss tgate
xmn dacn vcm mid midb vdd vss tgate
.ends dacsel
