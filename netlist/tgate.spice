* Transmission gate
.subckt tgate a b en enb vdd vss
* low-Vt pair: a regular-Vt gate passing 0.9 V is off at ss_cold
* L=0.35 is the shortest low-Vt length with usable leakage at 125 C
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
* PMOS twice as wide to balance Ron over 0.5 to 1.3 V
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends tgate
