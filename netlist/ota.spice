* Shared amplifier
.subckt ota inp inn outp outn vcm ib p1 p1b p2 p2b pg pgb vdd vss

* Fully differential two-stage Miller OTA: low-Vt NMOS input pair, PMOS common-source
* second stage, triode-device nulling resistor, switched-capacitor output CMFB refreshed
* in both phases, first-stage common mode held by its own loop
*
* Every PMOS is low Vt. A regular-Vt 20/0.5 PMOS needs about 1.2 V of Vsg at ss_cold,
* which leaves no room for the replica stack under a 1.7 V supply.

* Bias termination
* Every current below is mirrored from this gate, so the slow mode scales the whole amplifier.
* The bias block feeds it 7.5 uA at 4 MS/s.
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Input pair
* low Vt keeps the tail above 200 mV at ss_cold; 10/0.5 sits in weak inversion for gm/Id
xina d1a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinb d1b inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 2x the bias diode, 15 uA
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* First-stage loads
* two units of xcdio each, 7.5 uA; equal units keep the 2:1 ratio at every corner. 5/2
* doubles L at the W/L, so the Vsg, of 2.5/1: loop gain at ff_hot in the slow mode 48.1 dB
* against 45.3 (core_loop), tone there 47.67 against 47.05 dB SINAD (make tone, extracted);
* 2.5/2 gave no gain, its larger Vsg leaving less Vsd above saturation (doc/attempts)
xlda1 d1a pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xlda2 d1a pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xldb1 d1b pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xldb2 d1b pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* First-stage common-mode loop
* The sense pair compares the mean of d1a and d1b with x, the gate voltage at which the
* second stage carries its design current.
* low Vt keeps ctail clear of xctail's saturation edge at ss_cold, where d1 is near 1 V
xsna vdd d1a ctail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnb vdd d1b ctail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* two sense units, so the loop balances at d1 = x
xsref1 pld x ctail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsref2 pld x ctail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the bias diode's size, 7.5 uA, so half of it through xsref feeds xcdio one load unit's current
xctail ctail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* one load unit, 3.75 uA, sized as each load
xcdio pld pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* Second-stage replica
* xrep runs at the current density of xouta, so x is the second stage's gate voltage.
xrep x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.44 l=1 as=1.288 ad=1.288 ps=9.46 pd=9.46
* one Vsg below x; its gate voltage biases the nulling devices. 0.5/0.35 keeps it near
* strong inversion in the slow mode, where 1.55/0.35 sat in weak inversion at ss_cold
xzrep y y x vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 0.4x the bias diode, 3 uA
xrsink y ib vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 as=0.232 ad=0.232 ps=2.18 pd=2.18

* Second stage
* 40/1 at 27 uA, moderate inversion; L=1 for the Early voltage that the DC gain needs at
* ff_hot in the slow mode, where the 20/0.5 device left 32 dB of loop gain
xouta outp d1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xoutb outn d1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* 3.6x the bias diode at cmc = ib, 27 uA; L=2 for gain
xsinka outp cmc vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 as=2.088 ad=2.088 ps=14.98 pd=14.98
xsinkb outn cmc vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 as=2.088 ad=2.088 ps=14.98 pd=14.98

* Miller compensation
* The nulling device has the Vsg of xzrep, so its resistance follows 1/gm of the second
* stage in both modes. With the 5/2 loads, 4.5/0.35 gives 68.1 degrees at ff_hot on the
* extracted core against 65.6 with 5.5/0.35 (core_loop); wider devices cost margin at
* ff_hot, and much narrower ones put the zero under the crossover at ss_cold in the slow
* mode, where the loop gain flattens: with 4.5/0.35 amplifier 1 keeps 89 degrees there,
* but amplifier 3 in stage 6's lighter loop falls to 64 degrees (stability, 75.7 before)
xnula d1a y za vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 as=1.305 ad=1.305 ps=9.58 pd=9.58
xnulb d1b y zb vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 as=1.305 ad=1.305 ps=9.58 pd=9.58
* 450 fF, to keep the crossover under the pole that the 40/1 gate puts on d1
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xccb zb outn sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85

* Gap reset of the first stage
* Without it the Miller capacitors keep the last residue and drive the output back to it.
* d1 sits within a Vsg of vdd, where a low-Vt PMOS alone conducts. L=0.5 keeps its off
* leakage across d1 from cutting the slow mode's gain at ff_hot, as 0.35 did; a regular-Vt
* device barely turned on at ss_cold.
xgap d1a pgb d1b vdd sky130_fd_pr__pfet_01v8_lvt w=5.7 l=0.5 as=1.653 ad=1.653 ps=11.98 pd=11.98
* Short za and zb too, because the nulling devices hold the Miller charge against xgap for
* several ns at ss_cold; the next phase then started from the last residue's polarity.
xgapz za pgb zb vdd sky130_fd_pr__pfet_01v8_lvt w=5.7 l=0.5 as=1.653 ad=1.653 ps=11.98 pd=11.98

* Output CMFB, sensing capacitors
* 50 fF each
xcmp outp cmc sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xcmn outn cmc sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* Output CMFB, set a: refreshed to vcm and ib during p1, on the outputs during p2
* 25 fF each
xcap ap bp sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xcan an bn sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xrap ap vcm p1 p1b vdd vss tgate
xrbp bp ib p1 p1b vdd vss tgate
xran an vcm p1 p1b vdd vss tgate
xrbn bn ib p1 p1b vdd vss tgate
xoap ap outp p2 p2b vdd vss tgate
xobp bp cmc p2 p2b vdd vss tgate
xoan an outn p2 p2b vdd vss tgate
xobn bn cmc p2 p2b vdd vss tgate

* Output CMFB, set b: refreshed during p2, on the outputs during p1
xcbp cp dp sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xcbn cn dn sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xrcp cp vcm p2 p2b vdd vss tgate
xrdp dp ib p2 p2b vdd vss tgate
xrcn cn vcm p2 p2b vdd vss tgate
xrdn dn ib p2 p2b vdd vss tgate
xocp cp outp p1 p1b vdd vss tgate
xodp dp cmc p1 p1b vdd vss tgate
xocn cn outn p1 p1b vdd vss tgate
xodn dn cmc p1 p1b vdd vss tgate
.ends ota
