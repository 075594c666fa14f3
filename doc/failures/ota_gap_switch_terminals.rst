Gap switch with its gate on the first stage
===========================================

When the low-Vt transmission gate across the first-stage outputs was
replaced by one regular-Vt PMOS, the device was written as
``xgap d1a d1b pgb vdd``. In the kit's order (drain, gate, source, body)
that puts the gate on ``d1b`` and the source on ``pgb``. The switch never
closed during the gap, and outside it ``d1a`` saw a device to ``pgb`` (at
vdd) whose gate followed ``d1b``, so the two first-stage outputs were loaded
unequally. LVS did not see it, because the layout was drawn from the same
netlist.

It showed up in the extracted core as couplings that had no twin on the
other side (``d1a`` to ``pgb`` 4.37 fF against 0.17 fF for ``d1b``). With
the terminals mended, the regular-Vt device barely turned on at ss_cold,
where ``d1`` sits about 1 V below a 1.7 V supply, and the residue bench gave
0.95 LSB there (12/0.35 gave 0.88 LSB). The switch is now a low-Vt
5.7/0.5 PMOS, ``xgap d1a pgb d1b vdd``, with the layout's gate on ``pgb``
and its strips on ``d1a`` and ``d1b``. The residue bench gives 0.29 LSB at
ss_cold with it, and a low-Vt transmission gate gave 0.32 LSB (extracted
core, 2026-12-22).
