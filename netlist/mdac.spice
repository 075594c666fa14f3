* 1.5-bit MDAC, 100 fF
.subckt mdac inp inn sump sumn outp outn hi lo ps psb psa psab pa pab vrefp vrefn vcm vdd vss

* capacitors, top plate (c0) on the summing side
xcsp topp csp sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcfp topp cfp sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcsn topn csn sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcfn topn cfn sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77

* bottom-plate sampling, 0.7 ns at ss_cold
xsip inp csp ps psb vdd vss tgate
xsfp inp cfp ps psb vdd vss tgate
xsin inn csn ps psb vdd vss tgate
xsfn inn cfn ps psb vdd vss tgate

* top plates to vcm, opened first
xtvp topp vcm psa psab vdd vss tgate
xtvn topn vcm psa psab vdd vss tgate

* summing node and feedback switches sit inside the loop, so two in parallel
xtap1 topp sump pa pab vdd vss tgate
xtap2 topp sump pa pab vdd vss tgate
xtan1 topn sumn pa pab vdd vss tgate
xtan2 topn sumn pa pab vdd vss tgate

* always-off dummies to the other side's summing node, so the in-loop switch's coupling
* to its own summing node is matched on the twin
xdap1 topp sumn vss vdd vdd vss tgate
xdap2 topp sumn vss vdd vdd vss tgate
xdan1 topn sump vss vdd vdd vss tgate
xdan2 topn sump vss vdd vdd vss tgate
xfbp1 cfp outp pa pab vdd vss tgate
xfbp2 cfp outp pa pab vdd vss tgate
xfbn1 cfn outn pa pab vdd vss tgate
xfbn2 cfn outn pa pab vdd vss tgate

* reference selection
xdac csp csn hi lo pa pab vrefp vrefn vcm vdd vss dacsel
.ends mdac
