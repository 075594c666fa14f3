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

The loop figures in this table were taken with the amplifier as it was then,
with 14/0.35 nulling devices and 400 fF Miller capacitors. The ratio errors
must stay within +-0.2 % for both stages. DRC, LVS and
extraction pass on the new layout
(``signoff run signoff/core.toml --only drc,lvs,pex``), and the planted
fault that crosses stage 2's summing nodes still makes LVS refuse the core.

Unequal wiring on the outputs
=============================

The schematic plan allows 25 fF of wiring on each amplifier output. The
drawn core carried far more, and not the same on both sides, because the
amplifier and reference-selection rows were not mirror images. The table
below sums every extracted capacitance on a net, the Miller capacitor's
fringe to ``za`` or ``zb`` included (about 22 fF a side).

Cause
-----

- Every trunk stood outside the widest row, which was the amplifier's
  capacitor row, so each output track in the amplifier rows ran out to
  x = 39 um although its terminals end near 17 um.
- Nets with no twin (``cmc``, ``ib``, ``x``, ``vcm``) keep their trunks
  on the left, so their tracks ran beside ``outp`` over the whole left half
  and beside ``outn`` only near the axis.
- In the stage-switch bus ``outp`` lay next to ``cfp2`` and ``outn`` next
  to ``csp1``.
- Stage 2's reference selection stood right of the axis, so ``csp2``
  passed over its decode nets and ``csn2`` did not.

Fix
---

- The packer mirrors every track span. A twin's span takes in the mirror
  image of its twin's, and a net with no twin reaches as far right of the
  axis as left of it, out to the outermost twin trunk of that bus.
- The Miller and sensing capacitors form one row and the two switched CMFB
  sets a second row below it. Each trunk stands just clear of the rows that
  it passes, so the output trunks sit at x = 26 um instead of 39 um.
- In the stage-switch bus each output track has a grounded shield on its
  outer side and an empty track on its inner side.
- Stage 2's reference selection stands on the axis, and stage 1's second
  one is drawn as the mirror image of the first.

Moving the reference-selection row above the capacitor array shortened the
output trunks by another 34 um and brought both outputs to 108 fF. It was
not kept, because the ``csp2`` trunk then passed stage 1's top-plate tracks
and the ratio errors became -0.098 % (stage 1) and +0.181 % (stage 2).

Results
-------

The capacitances come from the extracted core netlist that ``signoff
extract signoff/core.toml core`` writes, before and after the fix. The
ratio errors come from ``signoff sim signoff/teapipe.toml cap_match
--corner tt --samples 0``, and the loop figures from ``signoff sim
signoff/core.toml core_loop --corner C`` in the 4 MS/s mode (``slow`` = 0),
all on the extracted layout.

=====================================  ===============  ===============
Figure                                 Before           After
=====================================  ===============  ===============
Total on ``outp`` / ``outn`` (fF)      124.0 / 111.0    120.5 / 118.7
``outp``-``cmc`` / ``outn``-``cmc``    9.60 / 3.95      9.55 / 9.56
``ib``-``outp`` / ``ib``-``outn``      4.26 / 1.10      3.59 / 3.57
``csp2``-``hib`` / ``csn2``-``hib``    5.34 / 0.00      2.49 / 2.43
``outp``-``x`` / ``outn``-``x``        3.58 / 0.00      2.77 / 2.59
Stage 1 ratio error, tt (%)            -0.037           -0.037
Stage 2 ratio error, tt (%)            +0.039           +0.039
Phase margin, tt (deg)                 67.1             67.1
Phase margin, ff_hot (deg)             65.3             65.3
Loop gain, ff_hot, 0.5 MS/s (dB)       44.8             44.8
Core area (um2)                        19705            18874
=====================================  ===============  ===============

The two outputs now differ by 1.5 % and the pairs above match, but the
total on each output has not come down, so the phase margin is unchanged.
The ratio errors must stay within +-0.1 %. DRC, LVS and extraction pass
(``signoff run signoff/core.toml --only drc,lvs,pex``), and the planted
fault that crosses stage 2's summing nodes still makes LVS refuse the core.

Some pairs still differ, because the amplifier is not drawn as a mirror
image everywhere:

- ``d1a`` and ``d1b`` differed against ``pgb``, ``p2b``, ``ib`` and
  ``vdd`` by up to 4 fF. Part of it was the gap switch, whose gate sat on
  ``d1b``. That was a netlist fault, now mended (see
  ``ota_gap_switch_terminals.rst``). The rest comes from the input pair's
  ABBA order, which puts ``d1a`` outside ``d1b``.
- Stage 1's ``csn1``-``csn2`` coupling is 3.5 fF against 1.1 fF for
  ``csp1``-``csp2``, and ``vcm``-``vrefn`` is 6.3 fF against 0.6 fF for
  ``vrefp``.
