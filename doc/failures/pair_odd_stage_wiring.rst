Capacitor wiring of the pair's odd stage
========================================

The pair is drawn by the core's layout script, with its odd stage (one unit
a capacitor) in one capacitor row like the core's stage 2. The first drawn
pair (commit 1a8d628) gave the odd stage's top plates 0.26 fF more wiring to
Cs than to Cf on each side, against 0.13 fF for the even stage, which is
drawn exactly as the core's stage 2.

Cause
-----

The odd stage's reference selection stands above the capacitor array, so
its Cs trunk comes down from there and crosses the stage's own capacitor
bus on the way to the stage switches. The even stage's Cs trunk starts at
its bus, because its reference selection stands below. In stage 2's track
order (top plate, shield, Cs, Cf) the odd stage's top-plate track crossed
the Cs trunk and nothing of Cf.

Fix
---

The odd stage's bus now takes the order Cf, top plate, Cs, shield, and its
Cs units stand inside the Cf units, so that the top-plate track lies between
the Cf and Cs tracks and the shield faces the dummy row below. The figures
below come from the pair's extraction (``signoff extract signoff/pair.toml
pair``), summed as the capacitor table of the couplings record sums them:
a top plate's coupling to its own side's plate less the coupling to the
other side's plate.

=======================================  =========  =========  ===========
Odd stage bus and units                  Cs (fF)    Cf (fF)    Cs less Cf
=======================================  =========  =========  ===========
Top, shield, Cs, Cf; Cs units outside    11.151     10.890     +0.261
Cs, top, Cf, shield; Cs units outside    14.136     13.974     +0.162
Cf, top, Cs, shield; Cs units outside    14.117     14.062     +0.056
Cf, top, Cs, shield; Cs units inside     14.096     14.083     +0.013
=======================================  =========  =========  ===========

The last row is drawn. The odd stage's top plates then carry about 3 fF more
of their own capacitors' wiring on each side. The largest differences
between the two sides' couplings on the summing side (``ampp`` and ``ampn``
to ``vss``, ``ampn`` to ``d1a`` and ``d1b``, each top plate to the other
stage's top plates) are the core's, within 0.01 fF.

The ratio errors below come from ``signoff sim
signoff/pair.toml pair_cap_match --corner C`` on the extracted pair at
commit 5c88ee5, the first column with the odd stage put back in stage 2's
order and unit places for that run. The ss_cold run of the first layout
was not made.

=====================================  ==============  ==============
Figure                                 First drawn     Drawn now
=====================================  ==============  ==============
Odd stage ratio error, tt (%)          +0.225          -0.017
Odd stage ratio error, ss_cold (%)                     -0.015
Even stage ratio error, tt (%)         +0.236          +0.236
Even stage ratio error, ss_cold (%)                    +0.208
=====================================  ==============  ==============

The even stage gives the same +0.236 % at tt as the core's stage 2 on
``signoff sim signoff/teapipe.toml cap_match --corner tt --samples 0`` at
the same commit, against the +0.039 % that ``core_capacitor_wiring.rst``
records. Drawn in the odd stage's order, with its Cs units inside, the even
stage gave +0.023 % at tt. It is left in stage 2's order so that the core
and the pair keep one stage 2, and the core stays as it was verified.
