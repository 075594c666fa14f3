* Non-overlapping phase generator

* Inverter
* minimum NMOS by default, PMOS twice as wide for equal edges; drivers pass their own sizes
.subckt phases_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends phases_inv

* Two-input NAND
* NMOS stack at twice the minimum width, so its fall matches a minimum inverter's
.subckt phases_nand a b y vdd vss
xna y a s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnb s b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends phases_nand

* Two-input NOR
* series PMOS at four times the NMOS width for a rise near the fall
.subckt phases_nor a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa s a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpb y b s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends phases_nor

* RC delay
* Poly resistor into a 50 fF MIM capacitor, buffered by inverters. The delay follows RC
* (about 3.5 ns at lr=80) rather than transistor speed, so it moves less over the corners.
.subckt phases_delay a y vdd vss lr=80
x1 a d vdd vss phases_inv
* minimum width, about 0.9 kOhm a micron of length
xr d c vss sky130_fd_pr__res_high_po w=0.35 l={lr}
* 50 fF, large next to the 2 fF inverter input
xc c vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
x2 c y vdd vss phases_inv
.ends phases_delay

.subckt phases_drive a y yb vdd vss wn1=0.42 wp1=0.84 wn2=1 wp2=2 wn3=3 wp3=6 bn1=0.84 bp1=1.68 bn2=2 bp2=4 bn3=6 bp3=12
* Split into true and complement
* xbuf2 and xinv at twice the minimum so the split sees sharp edges
xbuf1 a ab vdd vss phases_inv
xbuf2 ab ai vdd vss phases_inv wn=0.84 wp=1.68
xinv ai u vdd vss phases_inv wn=0.84 wp=1.68
* pass gate sized as xinv, so the true path has the same delay as the inverted one
xpn ai vdd v vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpp ai vss v vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* weak L=0.3 keepers tie the two paths' edges together
xku u v vdd vss phases_inv wn=0.42 wp=0.42 l=0.3
xkv v u vdd vss phases_inv wn=0.42 wp=0.42 l=0.3
* tapered chains, about 2.7x a stage, into the phase line loads
xy1 v y1 vdd vss phases_inv wn={wn1} wp={wp1}
xy2 y1 y2 vdd vss phases_inv wn={wn2} wp={wp2}
xy3 y2 y vdd vss phases_inv wn={wn3} wp={wp3}
xb1 u b1 vdd vss phases_inv wn={bn1} wp={bp1}
xb2 b1 b2 vdd vss phases_inv wn={bn2} wp={bp2}
xb3 b2 yb vdd vss phases_inv wn={bn3} wp={bp3}
.ends phases_drive

.subckt phases clk p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss
* Clock split
xclkb clk clkb vdd vss phases_inv

* Cross-coupled NAND latch
* Each side waits for the other phase's delayed copy (x1, x2), so the phases never overlap.
xn1 clk x2 n1 vdd vss phases_nand
xn2 clkb x1 n2 vdd vss phases_nand

* Phase 1 delays
* lr=78 and lr=20 with the path through xd2 set the 7 ns gap between the phases
xd1_1 n1 a1n vdd vss phases_delay lr=78
* lr=60 sets the 2.6 ns lead of the advanced phase over the main one
xd2_1 a1n p1n vdd vss phases_delay lr=60
xd3a_1 p1n m1 vdd vss phases_inv
xd3b_1 m1 e1 vdd vss phases_inv
xd3_1 e1 x1 vdd vss phases_delay lr=20

* Advanced phase 1, ends one delay before p1
xna_1 a1n x1 q1a vdd vss phases_nor
xnq_1 q1a q1an vdd vss phases_inv
* gap term, low from the end of p1 until x1 falls
xg_1 x1 a1n g1 vdd vss phases_nand

* Phase 2 delays, as phase 1
xd1_2 n2 a2n vdd vss phases_delay lr=78
xd2_2 a2n p2n vdd vss phases_delay lr=60
xd3a_2 p2n m2 vdd vss phases_inv
xd3b_2 m2 e2 vdd vss phases_inv
xd3_2 e2 x2 vdd vss phases_delay lr=20

* Advanced phase 2
xna_2 a2n x2 q2a vdd vss phases_nor
xnq_2 q2a q2an vdd vss phases_inv
xg_2 x2 a2n g2 vdd vss phases_nand

* Gap pulse, the first part of each non-overlap interval
xgn g1 g2 gp vdd vss phases_nor
xgi gp gn vdd vss phases_inv

* Drivers
* Main phases carry about 60 switch gates and 60 fF of wire a line, so they end in a 3/6
* inverter. Advanced phases drive a quarter of that and the gap phase about 30 gates.
xdp1 p1n p1 p1b vdd vss phases_drive wn1=0.42 wp1=0.84 wn2=1.1225 wp2=2.245 wn3=3 wp3=6 bn1=0.42 bp1=0.84 bn2=1.5875 bp2=3.1749 bn3=6 bp3=12
xda1 q1an p1a p1ab vdd vss phases_drive wn1=0.42 wp1=0.84 wn2=0.7099 wp2=1.4199 wn3=1.2 wp3=2.4 bn1=0.42 bp1=0.84 bn2=0.8198 bp2=1.6395 bn3=1.6 bp3=3.2
xdp2 p2n p2 p2b vdd vss phases_drive wn1=0.42 wp1=0.84 wn2=1.1225 wp2=2.245 wn3=3 wp3=6 bn1=0.42 bp1=0.84 bn2=1.5875 bp2=3.1749 bn3=6 bp3=12
xda2 q2an p2a p2ab vdd vss phases_drive wn1=0.42 wp1=0.84 wn2=0.7099 wp2=1.4199 wn3=1.2 wp3=2.4 bn1=0.42 bp1=0.84 bn2=0.8198 bp2=1.6395 bn3=1.6 bp3=3.2
xdg gn pg pgb vdd vss phases_drive wn1=0.42 wp1=0.84 wn2=0.6481 wp2=1.2961 wn3=1 wp3=2 bn1=0.42 bp1=0.84 bn2=0.9165 bp2=1.833 bn3=2 bp3=4
.ends phases
