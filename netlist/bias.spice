* Constant-gm bias reference
.subckt bias slow ib1 ib2 ib3 vdd vss

* Mode inverter
* minimum size, it drives one switch
xinvp slowb slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinvn slowb slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Beta-multiplier core
* The core devices are wide enough to stay in weak inversion in both modes. There the
* current goes as 1/R, so the eightfold resistor of the slow mode divides every current by 8.
* 28/1.5 diode: weak inversion at 2 uA, and W in the same model bin as its 4x partner
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=28 l=1.5 as=8.12 ad=8.12 ps=56.58 pd=56.58
* four times xn1, so the source resistor carries n*UT*ln(4)
xn2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=112 l=1.5 as=32.48 ad=32.48 ps=224.58 pd=224.58
* 1:1 mirror, weak inversion at 2 uA; L=1.5 for output resistance
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1.5 as=8.12 ad=8.12 ps=56.58 pd=56.58
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1.5 as=8.12 ad=8.12 ps=56.58 pd=56.58

* Source resistor
* eight equal segments of about 23 kOhm; the first sets 2 uA a branch in the fast mode
xr1 rs rt vss sky130_fd_pr__res_high_po w=0.69 l=48
xr2 rt r2 vss sky130_fd_pr__res_high_po w=0.69 l=48
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=48
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=48
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=48
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=48
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=48
xr8 r7 vss vss sky130_fd_pr__res_high_po w=0.69 l=48

* Fast-mode short
* Short seven segments unless slow is set. The switch sits within 50 mV of vss, so only
* its NMOS conducts; one gate adds about 2% to the fast-mode resistor.
xshort rt vss slowb slow vdd vss tgate

* Output legs
* 3.75 times the core branch gives 7.5 uA at 4 MS/s, 0.94 uA at 0.5 MS/s. At 5 uA the
* amplifiers still slewed and settled with a 17 ns time constant at ss_cold, so a full-scale
* residue kept about 1 LSB of the residue before it.
xo1 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=1.5 as=30.45 ad=30.45 ps=210.58 pd=210.58
xo2 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=1.5 as=30.45 ad=30.45 ps=210.58 pd=210.58
xo3 ib3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=1.5 as=30.45 ad=30.45 ps=210.58 pd=210.58

* Start-up
* The capacitor holds st low while vdd ramps, so xinject pulls ng up until the core current,
* sensed by xsense, lifts st to vdd. Once started the branch carries only leakage.
* 100 fF: twenty times the coupling of xinject's gate and xsense's drain to vdd
xcst st vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
* about 1/30 of the core branch, enough to charge xcst within a microsecond in the slow mode
xsense st pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum width; injects tens of uA into ng at full gate drive
xinject ng st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends bias
