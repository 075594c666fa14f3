Singular carry fit of the even stages
=====================================

The first model bench with the carry term fitted a carry for every stage,
and at tt (``make tone``'s model run, 2026-12-24) it stopped with "fit is
singular" after stage 1.

Cause
-----

The carry of a stage is what its shared amplifier held at the end of the
phase before the stage amplifies. For an odd stage that is the even stage's
residue of the previous sample, a true memory. For an even stage it is the
odd stage's residue of the same sample, which is the even stage's own input:
the carry column equals the input column and the fit cannot tell the two
apart. Whether the solver stops or returns an arbitrary split between gain
and carry depends on rounding.

Fix
---

The model bench fits the carry of stages 1, 3 and 5 only, and the even
stages keep a carry of zero (``benches/model/model_bench.py``). A test in
``tests/test_characterise.py`` checks that a carry equal to the input is
refused as singular.
