Evaluating latches settle metastable
====================================

In the first version of the stability bench (tt, schematic) every comparator that evaluates
during the analysed phase came out of the operating point with both latch
outputs near 0.745 V. Its input pair then loads the residue with the gain of a
metastable latch instead of the load of a decided one.

The operating point of the whole bench fails plain Newton iteration, and the
gmin stepping that ngspice falls back to discards ``.nodeset``, so the
symmetric solution of each latch is the one it finds.

The bench now pulls the low side of each evaluating latch with an ideal
1 uA current source. It decides the latch in every solution path and adds
nothing to the ac analysis.
