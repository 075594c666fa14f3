Comparator hysteresis from the SR latch
=======================================

The first comparator hung its NAND SR latch directly on the StrongARM outputs
``oa`` and ``ob``. The latch input capacitance depends on the stored bit, so
the two regeneration nodes were loaded unequally and the trip point moved by
about 6 mV with the previous decision (offset bench at tt, schematic).

The SR latch is now driven from the decision inverters ``hi`` and ``lo``,
which load ``oa`` and ``ob`` equally whatever the stored bit.
