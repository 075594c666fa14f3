Residue error from the core's summing-side couplings
====================================================

With the extracted core in place, the residue bench at tt gives 0.342 LSB,
against 0.068 LSB with the core's schematic (2026-12-23). The code error
went from 0 to 1 LSB at four of the five corners, and the whole converter
with nominal devices shows a gain error of +0.87% (``make mismatch``). The
rows are still met, but the drawn core costs most of their margin. The
error follows the sign of the stage 1 decision and, more weakly, the
previous sample. Stage 1's capacitor ratio is within 0.04% on the layout,
so the ratio is not the cause.

Cause, as far as it is traced
-----------------------------

The residue bench was run at tt on copies of the extracted core in which
chosen coupling capacitors were moved to ground (each coupling replaced by
the same value from both of its nets to ``vss``), through the ``extracted``
key of the core's cell in a copy of the configuration:

======================================================  ===============
Couplings moved to ground                               Residue (LSB)
======================================================  ===============
none (the extracted core)                               0.342
every coupling between two signal nets                  0.099
every coupling to a phase line                          0.274
every coupling to an output                             0.492
every coupling that touches a summing-side net          0.073
couplings among summing-side nets alone (16)            0.161
couplings from summing-side nets to Cs and Cf (32)      0.244
======================================================  ===============

Summing-side nets are ``sump``, ``sumn``, ``ampp``, ``ampn`` and both
stages' top plates. The largest couplings among them are each top plate of
stage 1 to the summing node (5.9 fF) and to stage 2's top plate (4.7 fF),
stage 2's top plate to the summing node (4.1 fF), and the two summing nodes
to each other (1.6 fF, and 1.2 fF on the amplifier side). Stage 2's top
plate floats once ``p2a`` opens, while stage 1 still amplifies on the same
summing node, so charge shared over these couplings can carry from one
phase into the next.

Status
------

Not fixed. The next layout pass should keep the two stages' top-plate
wiring apart and away from the summing-node trunk, and shield it, then
repeat the experiment above. The over-range followers at ss_cold
(``doc/records.md``) are likely to share this cause, and stay on the pending
list as ``overrange_follower``. The raised residue and code errors
themselves meet their rows, so they are not on the pending list, which holds
only what fails; this note and the datasheet keep the lost margin.
