Unequal wiring on the comparator's twin nets
============================================

The comparator's offset depends on the two halves of the latch seeing the same
load, so each net of side a (``oa``, ``xa``, ``hi``, ``setn``, ``bit``) must
carry the same wiring capacitance as its twin on side b. The layout script
places the two halves as mirror images, but the horizontal tracks of a bus are
shared between both halves, so a track's neighbours decide what each twin sees.

Cause
-----

- The ``vss`` tracks under the input quad ran from the ``vss`` trunk on the
  left only as far as the right-hand dummies. The ``xa`` track therefore ran
  beside ``vss`` over its whole length and the ``xb`` track only in part.
- The ``strobe`` track in the strip bus ran from the axis to the strobe
  driver on the right, so only the stubs of side b crossed it.
- After the n gates were joined to the p gates by metal3 jumpers, the top
  bus held ``bit bitb oa ob`` in that order, so ``oa`` lay beside ``bitb``
  and ``ob`` beside the ``hi``/``lo`` track.

Fix
---

- The ``vdd``, ``vss`` and ``strobe`` tracks reach as far right of the axis
  as left of it, out to the edge of the left half.
- The top bus nests the latch outputs between the two halves of the SR
  latch (``bit oa ob bitb``), so ``oa`` and ``ob`` each have one latch net
  and each other as neighbours.

Results
-------

The totals come from the netlist that ``signoff extract
signoff/comparator.toml comparator`` writes, summed over every extracted
capacitance on the net. "Before" is commit 8a2f685 for ``xa`` and ``xb``, and
the jumpered layout with the old track order for ``oa`` and ``ob``. "After"
is the layout of the commit that adds this note.

=========================  ===============  ===============
Total on the net (fF)      Before           After
=========================  ===============  ===============
``xa`` / ``xb``            10.19 / 10.71    10.44 / 10.70
``oa`` / ``ob``            12.12 / 11.67    11.85 / 11.73
=========================  ===============  ===============

In the old order ``oa`` coupled 0.75 fF to ``bitb`` and ``ob`` 0.23 fF to the
SR latch. Now ``oa`` couples 1.12 fF to ``bit`` and ``bitb`` together and
``ob`` 1.10 fF. DRC and LVS pass on each layout.
