Convert benches with the analog time-step control of the other benches
======================================================================

Tried to shorten CI (design review R22), 2026-12-24; ``xtrtol=3`` taken for
the convert benches (see the end).

With the correction logic's XSPICE devices (the bridges and the Icarus
co-simulation) in a deck, ngspice lowers the truncation-error factor trtol
from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A'
devices" in the log). Only the two convert benches and the over-range bench
have such devices; every other bench runs the transistors at trtol 7. The
control variable ``xtrtol`` keeps 7.

``signoff sim signoff/teapipe.toml convert --corner tt`` and
``convert_slow --corner tt`` on commit 2f4d50e, each against the unchanged
bench started at the same time on the same loaded machine:

===========================  =========  =============  ==========================
Run                          Wall time  code error     Model on the run's fit
===========================  =========  =============  ==========================
convert, trtol 1 (as is)     16.8 min   0 LSB          0 LSB from the codes
convert, ``xtrtol=7``         8.0 min   2 LSB          0 LSB from the ideal codes
convert_slow, trtol 1        18.0 min   0 LSB          (no model)
convert_slow, ``xtrtol=7``   10.3 min   3 LSB          (no model)
===========================  =========  =============  ==========================

With ``xtrtol=7`` the runs took about half the time, and the model fitted to
that run's own stage residues still converts every level to its ideal code,
so the stage transfers that the bench reads were not the problem. The codes
that the co-simulated logic registered were off by up to 3 LSB. The cause
was not traced further; the suspect is the timing of the bridges' events
against the logic's clock once the steps are longer.

Not taken: the convert benches keep trtol 1 (R22 stays open).

Middle values, tried the same day on commit 0757c3d in copies of the tree,
five simulations at a time on the 8-core machine, so the wall times are
rough (the clean-clone CI of f238025 ran convert at tt in 14.7 minutes with
four at a time):

=============================  =========  ==========  ===========  =================  =======
Run                            Wall time  Code error  model_match  Fitted gain error  INL fit
=============================  =========  ==========  ===========  =================  =======
convert tt, trtol 1 (CI)       14.7 min   0 LSB       0 LSB        +0.0367%           0.071
convert tt, ``xtrtol=3``       12.3 min   0 LSB       0 LSB        +0.0353%           0.086
convert tt, ``xtrtol=2``       15.0 min   0 LSB       0 LSB        +0.0453%           0.085
convert ff_hot, trtol 1 (CI)   -          0 LSB       0 LSB        -0.0119%           0.123
convert ff_hot, ``xtrtol=3``   12.0 min   0 LSB       0 LSB        -0.0122%           0.134
convert_slow tt, ``xtrtol=3``  13.4 min   0 LSB       -            -                  -
convert_slow tt, ``xtrtol=2``  16.0 min   0 LSB       -            -                  -
=============================  =========  ==========  ===========  =================  =======

At 3 and 2 the codes stay exact at the corners run, and the fitted figures
move by about the scatter that other changes of the time step give (the
INL fit by 0.015 LSB). The gain in time was not measured on a quiet
machine, and the other corners were not run, so neither value is taken yet.

The three corners left, on commit 7ad1166 with ``xtrtol=3`` in both convert
benches, through ``signoff sim signoff/teapipe.toml convert --corner X`` in a
copy of the tree, three at a time beside single stage-deck simulations (the
machine held three to seven ngspice runs, so the wall times are rough). The
clean-clone CI of f238025 (trtol 1, four at a time) is beside each:

==========================  =========  ==========  ===========  =================  =======
Run                         Wall time  Code error  model_match  Fitted gain error  INL fit
==========================  =========  ==========  ===========  =================  =======
convert ss_hot, trtol 1     13.4 min   0 LSB       0 LSB        +0.0182%           0.073
convert ss_hot, xtrtol=3     8.3 min   0 LSB       0 LSB        +0.0161%           0.077
convert ss_cold, trtol 1    14.5 min   0 LSB       0 LSB        +0.0378%           0.077
convert ss_cold, xtrtol=3    9.9 min   0 LSB       0 LSB        +0.0409%           0.084
convert ff_cold, trtol 1    17.6 min   0 LSB       0 LSB        +0.0542%           0.075
convert ff_cold, xtrtol=3   16.7 min   0 LSB       0 LSB        +0.0517%           0.075
==========================  =========  ==========  ===========  =================  =======

Taken: ``set xtrtol=3`` in benches/convert.sp and benches/convert_slow.sp.
With it the codes and model_match stay 0 at all five corners and at tt in
the slow mode, and the fitted figures move by the step scatter above. The
over-range and tone records keep trtol 1 (they are not in CI). ff_cold gains
little: there the time goes into the Newton iterations at the clock edges
(the residue deck at ff_cold takes 11 iterations a time point from the
third clock on against 5.6 at tt, with its time points crowded at every
half-clock edge), not into the truncation-error steps.
