* Reference ladder
.subckt ladder vrefp vrefn t2 t3 t4 t5 t6 vss

* eight 12.5 kohm segments, 100 kohm and 6 uA in all
* w=0.69 for two contact rows and better matching than the 0.35 bar
xr1 vrefn t1 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xr8 t7 vrefp vss sky130_fd_pr__res_high_po w=0.69 l=25.4

* comparator kickback, 200 fF a tap keeps a 25 kohm tap at 5 ns
xct21 t2 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct22 t2 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct31 t3 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct32 t3 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct41 t4 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct42 t4 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct51 t5 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct52 t5 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct61 t6 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xct62 t6 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
.ends ladder
