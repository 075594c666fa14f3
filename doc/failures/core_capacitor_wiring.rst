Capacitor ratio lost in the core wiring
=======================================

Each stage's gain is set by the ratio of its sampling and feedback
capacitors, which are drawn as equal MIM units, so Cs/Cf must come out at 1
on the extracted core as well. On the schematic the ``cap_match`` bench gives
-0.0004 % for both stages. On the first drawn core it gave -1.86 % for
stage 1, about 1 LSB of code error in the converter, and -0.08 % for
stage 2.

Cause
-----

Any wire that couples an output-side net onto a summing-side net adds to the
feedback capacitance, and any wire that couples a reference-side net onto
it adds to the sampling capacitance. During stage 1's amplify phase the
output side is ``outp`` with ``cfp1`` and both of stage 2's bottom plates,
the reference side is ``csp1``, and the summing side is ``sump`` with
``topp1``. The drawn core had three faults of this kind:

- The stage-switch bus packed ``outp`` next to ``sump`` and ``outn`` next to
  ``topn1``, so the two sides had different neighbours.
- Every switch strip crosses the whole bus, and each summing-side track ran
  over the output-side strips of its own half only, so no crossing was
  matched by one with the other side's twin. Summed from the extracted
  netlist, output-side coupling onto the summing side came to 4.4 fF on the
  p side and 5.2 fF on the n side, net of the couplings from the other side.
- The ``topp1`` trunk ran beside the ``csp1`` and ``outp`` trunks but not
  beside ``cfp1``, so the top-plate wiring added 0.7 fF more to Cs than to
  Cf.

The coupling capacitances below come from the extracted core netlist, which
``signoff extract signoff/core.toml core`` writes. Each row gives the p side
and then the n side.

=========================  ==================  ==================
Coupling (fF)              First drawn core    After the fix
=========================  ==================  ==================
``outp``-``sump``          2.38 / 0.50         0.20 / 0.20
``outn``-``sump``          0.84 / 0.98         0.20 / 0.20
``outp``-``topp1``         0.82 / 3.66         0.77 / 0.76
``csp1``-``topp1``         17.52 / 17.53       23.44 / 23.42
``cfp1``-``topp1``         16.80 / 16.79       23.55 / 23.52
``cfp1``-``sump``          1.00 / 1.04         0.00 / 0.00
``csp2``-``topp2``         10.26 / 10.27       7.44 / 7.44
``cfp2``-``topp2``         9.01 / 9.04         7.51 / 7.51
=========================  ==================  ==================

Fix
---

The capacitor and stage-switch buses of the core's layout script now take
a fixed track order instead of the packer's:

- The stage-switch columns run from the output-side switches at the edges to
  the summing-side switches at the centre, and no summing-side strip stands
  next to an output-side or reference-side strip.
- In the stage-switch bus the top-plate and output-side tracks run across
  both halves. A strip or trunk that crosses a p-side track then crosses the
  n-side twin as well, and the two couplings cancel in the differential
  charge. ``sump`` and ``sumn`` span only the summing-side columns, so their
  wiring stays short.
- Grounded shield tracks part the summing-side tracks, at the two edges of
  the bus, from the output-side tracks in the middle.
- Every trunk that enters the stage-switch bus runs over its whole height,
  and twin trunks always have the same height.
- Each top-plate trunk runs between its stage's Cs and Cf trunks. In
  stage 1's buses the top-plate track lies between the Cs and Cf tracks,
  which swap sides from one row to the next. Stage 2 has a single row, so a
  shield separates its top-plate track, and each side's Cs and Cf units are
  drawn as mirror images with their bottom-plate leads facing.

Stage 1's top-plate tracks now couple about 6 fF more to each of Cs and Cf
and less to ground. The wiring from the summing side to nodes other than its
own capacitors stays near 35 fF a side in stage 1's amplify phase, so the
feedback factor barely moves.

Results
-------

The ratio errors come from ``signoff sim signoff/teapipe.toml cap_match
--corner C --samples 0`` on the extracted layout, and the loop figures from
``signoff sim signoff/core.toml core_loop --corner C``, also on the
extracted layout. The loop rows are for the 4 MS/s mode (``slow`` = 0)
except the loop gain at ff_hot, which is the worse of the two modes, the
0.5 MS/s mode.

=====================================  ================  ==============
Figure                                 First drawn core  After the fix
=====================================  ================  ==============
Stage 1 ratio error, tt (%)            -1.862            -0.037
Stage 1 ratio error, ff_hot (%)        -2.117            -0.042
Stage 1 ratio error, ss_cold (%)       -1.646            -0.033
Stage 2 ratio error, tt (%)            -0.082            +0.039
Stage 2 ratio error, ff_hot (%)        -0.092            +0.044
Stage 2 ratio error, ss_cold (%)       -0.074            +0.034
Phase margin, tt (deg)                 67.9              67.6
Phase margin, ff_hot (deg)             62.1              61.9
Loop gain, ff_hot, 0.5 MS/s (dB)       45.0              44.8
Loop crossover, ff_hot (MHz)           14.9              14.6
Core area (um2)                        19325             19705
=====================================  ================  ==============

The ratio errors must stay within +-0.2 % for both stages. DRC, LVS and
extraction pass on the new layout
(``signoff run signoff/core.toml --only drc,lvs,pex``), and the planted
fault that crosses stage 2's summing nodes still makes LVS refuse the core.
