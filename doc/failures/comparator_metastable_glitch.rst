Comparator glitch near metastability
====================================

With equal decision inverters, an input within a fraction of a millivolt of
the threshold left both latch outputs sagging together for a while, and both
``hi`` and ``lo`` crossed vdd/2 briefly. The DAC select then saw both
decisions at once.

The decision inverters now have NMOS devices twice the PMOS width. Their
switching point is low, so the losing output stays below vdd/2 while both
latch outputs sag.
