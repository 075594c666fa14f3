* 1.5-bit MDAC, 200 fF, first stage
.subckt mdac_a inp inn sump sumn outp outn hi lo ps psb psa psab pa pab vrefp vrefn vcm vdd vss

* capacitors, two 100 fF units each, for kT/C at 8 bits
xcsp1 topp csp sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcsp2 topp csp sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcfp1 topp cfp sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcfp2 topp cfp sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcsn1 topn csn sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcsn2 topn csn sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcfn1 topn cfn sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
xcfn2 topn cfn sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77

* input sampling, two gates a plate, 0.7 ns at ss_cold
xsip1 inp csp ps psb vdd vss tgate
xsip2 inp csp ps psb vdd vss tgate
xsfp1 inp cfp ps psb vdd vss tgate
xsfp2 inp cfp ps psb vdd vss tgate
xsin1 inn csn ps psb vdd vss tgate
xsin2 inn csn ps psb vdd vss tgate
xsfn1 inn cfn ps psb vdd vss tgate
xsfn2 inn cfn ps psb vdd vss tgate

* top plates to vcm, opened first
xtvp1 topp vcm psa psab vdd vss tgate
xtvp2 topp vcm psa psab vdd vss tgate
xtvn1 topn vcm psa psab vdd vss tgate
xtvn2 topn vcm psa psab vdd vss tgate

* in-loop switches, three in parallel for twice the capacitance
xtap1 topp sump pa pab vdd vss tgate
xtap2 topp sump pa pab vdd vss tgate
xtap3 topp sump pa pab vdd vss tgate
xtan1 topn sumn pa pab vdd vss tgate
xtan2 topn sumn pa pab vdd vss tgate
xtan3 topn sumn pa pab vdd vss tgate

* Dummy in-loop switches, always off, from each top plate to the other side's summing
* node. The in-loop switch couples its top plate to its own summing node by about 3.6 fF
* of drain, source and stub, and the gap reset then turned the floating top plate's
* voltage into summing-node charge (0.3 LSB of residue error in the drawn core). Equal
* coupling to both summing nodes leaves only a common-mode charge.
xdap1 topp sumn vss vdd vdd vss tgate
xdap2 topp sumn vss vdd vdd vss tgate
xdap3 topp sumn vss vdd vdd vss tgate
xdan1 topn sump vss vdd vdd vss tgate
xdan2 topn sump vss vdd vdd vss tgate
xdan3 topn sump vss vdd vdd vss tgate
xfbp1 cfp outp pa pab vdd vss tgate
xfbp2 cfp outp pa pab vdd vss tgate
xfbp3 cfp outp pa pab vdd vss tgate
xfbn1 cfn outn pa pab vdd vss tgate
xfbn2 cfn outn pa pab vdd vss tgate
xfbn3 cfn outn pa pab vdd vss tgate

* reference selection, doubled for 200 fF
xdac1 csp csn hi lo pa pab vrefp vrefn vcm vdd vss dacsel
xdac2 csp csn hi lo pa pab vrefp vrefn vcm vdd vss dacsel
.ends mdac_a
