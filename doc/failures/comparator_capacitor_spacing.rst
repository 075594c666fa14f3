Comparator delay capacitor too close to a trunk
===============================================

The first drawn comparator placed the 25 fF MIM capacitor of the strobe delay
0.5 um from the metal3 trunk of ``xb``, the usual metal3 spacing. DRC failed
(``signoff run signoff/comparator.toml --only drc,lvs,pex``):

- KLayout: ``capm.2b_a`` (1.2 um from the bottom plate to other metal3) and
  ``m3.3cd`` (0.4 um from metal3 wider than 3 um).
- Magic: 24 errors of ``met3.3d`` and 10 of ``capm.11`` (1.34 um from the MIM
  to unrelated metal3).

The bottom plate is metal3 and over 3 um wide, so the kit asks far more room
around it than around a wire.

Fix
---

The capacitor's plate now stands 1.25 um clear of the ``xb`` trunk, and the
foot of the ``clkd`` trunk, where the top plate's metal4 lead lands, ends
1.25 um above the plate. DRC passes in both decks.
