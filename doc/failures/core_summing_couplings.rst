Residue error from the core's summing-side couplings
====================================================

With the first drawn core in place, the residue bench at tt gave 0.342 LSB,
against 0.068 LSB with the core's schematic (2026-12-23). The code error
went from 0 to 1 LSB at four of the five corners, and the whole converter
with nominal devices showed a gain error of +0.87% (``make mismatch``).
Stage 1's capacitor ratio was within 0.04% on the layout, so the ratio was
not the cause.

Cause
-----

The error was traced on the extracted core with the circuit of
``amplifier_settling_memory.rst`` in place, by moving chosen couplings of
the extraction to ground or deleting them and rerunning the residue bench
(``signoff sim`` with the core taken from the edited extraction, residue
deck at ``reltol=1e-4``, on the working tree before commit c833a3a). At the
default ``reltol`` the bench scatters by about 0.07 LSB between runs that
differ by 1 ppm of capacitance, which the tighter tolerance brings under
0.002 LSB. A second deck with levels away from the thresholds (±0.05, ±0.25,
±0.45 and ±0.55 V, each after a zero level) separated the error into a part
proportional to stage 1's decision and a part that follows the previous
sample.

Two mechanisms were found.

1. Each in-loop switch couples its top plate to its own summing node through
   its drain, source and their stubs, which ran side by side across the
   whole shared bus of the stage switches (5.6 fF for stage 1, 3.7 fF for
   stage 2). While the top plate floats between the end of sampling and the
   start of its amplify phase, the gap reset shorts the two summing nodes,
   and through that coupling the top plate's floating voltage becomes charge
   on the summing node, which joins the stage's charge when the in-loop
   switch closes. The error followed stage 1's decision at 0.17 LSB. With the
   summing-node gap switch held off, the decision-dependent part was gone
   (the run's errors became a common offset), which located the path.
   Grounded shields between the tracks changed the coupling only from 5.9 to
   5.6 fF, because the stubs carry it.
2. A top plate coupled to the other stage's Cs and Cf plates (0.22 fF from
   stage 1's top plate to stage 2's Cs plate) carried the other stage's
   reference level, which belongs to the previous sample, into the sampled
   charge. Deleting these couplings alone removed the memory pattern
   (ff_hot, 0.239 to 0.086 LSB). Stage 2's Cs trunk ran from the reference
   selection, then below the array, past stage 1's top-plate tracks.

Two phase-generator changes were tried and dropped: closing each top plate's
switch to vcm before the other stage's in-loop switch (no change, 0.216
against 0.214 LSB at tt), and ending the gap reset 2 ns earlier (the shorter
reset left more of the previous residue, 0.326 LSB at tt).

Fix
---

The core's layout script (now ``layout/amplifier_cell.tcl``) draws the
summing-side switches (top plates to vcm, the in-loop switches and the
summing-node gap reset) in a row of their own under the capacitors, with a bus that holds only the top plates, the summing
nodes and vcm behind grounded shields. Beside each in-loop switch stands an
always-off dummy of the same size from the same top plate to the other
summing node (``xdap``, ``xdan`` in the MDACs), drawn with the same strip
order, so that each top plate couples to both summing nodes within 0.1 fF
(3.94 and 3.90 fF for stage 1). The reference selection of stage 1 stands
above the array and that of stage 2 below it, and a row of grounded dummy
capacitors separates the two stages' arrays, which brought the coupling from
stage 1's top plate to stage 2's Cs plate to 0.05 fF.

The residue bench then gave 0.115 LSB at tt, 0.113 at ss_hot, 0.089 at
ss_cold, 0.114 at ff_cold and 0.158 at ff_hot (default ``reltol``, commit
c833a3a with the project's configuration), against 0.342 at tt before. The
project row ``residue_margin`` (at most 0.2 LSB, the design review's bound) now holds this margin, and
``make couplings`` records the coupling table of the current layout.
