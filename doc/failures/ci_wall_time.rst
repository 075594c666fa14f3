CI over the 30-minute aim
=========================

The clean-clone ``.ci/run`` of commit 8f91244 (2026-12-24, 8 cores, four
simulations at a time) took 64.5 minutes and 178.7 CPU-minutes. The
specification aims at 30 minutes. Measured on that run and on copies of its
run folders:

========================================  ===============================================
Part                                      Time
========================================  ===============================================
convert, five corners                     10 to 13 min each, 18.7 min at ff_cold
convert_slow, tt                          about 12 min
model, five corners                       4 to 5 min each, 9.7 min at ff_cold
bias fault, model bench at five corners   23 min, one corner after another, one core busy
stability, ten runs                       0.7 to 5 min each
residue, five corners                     2.5 to 6 min each
core, pair and comparator configurations  under a minute each
========================================  ===============================================

The bias fault's reruns come last and run alone, so a third of the wall time
has one core busy. The fault has to move a figure of the model, so its row
stays sndr, and only a shorter model bench shortens it.

ff_cold is the slowest corner in every transient bench. The model bench's
stage deck takes 9 Newton iterations a time point there against 4.9 at tt
(279 s against 119 s, each alone on the machine), and the residue deck 11
against 5.6 from the third clock on, with its time points crowded at every
half-clock edge, where the fast cold devices switch. On the ff_cold stage
deck, method=gear, rshunt=1e12, itl4=20, abstol=1e-11, vntol=1e-5 and a
largest step of 2 or 2.5 ns left the iterations as they were. bypass=1 cut
the time by about 30% but moved stage residues by as much as a decision
flip, so it is not taken.

A stability run held 2.8 GB from the moment its netlist was expanded, before
any analysis (656,000 lines after expansion, 1,703 equations before the
matrix is built). Its deck held about 4,800 transistors: the loads (the
next stage and the comparators of each of the six configurations) about
2,260, the stage networks about 1,400, and the amplifiers with their probed
copies about 1,100. Each kit transistor is a subcircuit whose model cards
ngspice copies for every instance, about 0.75 MB each in a deck of 200
identical devices, although signoff's ngbehavior=hsa already keeps only the
bins in use. Eight such runs would not fit in 23 GB beside the other
benches, so JOBS stayed 4.

Mended: the stability bench runs its six stage configurations one after
another, one ngspice run each (``benches/stability_bench.py`` puts one of
``benches/stability/stage1.inc`` to ``stage6.inc`` into the common deck).
A run then holds 741 MB at most, and the figures are the single deck's
within 0.003 degrees at tt (pm_stage3 87.9206 against 87.918, pm_cm
91.2446 against 91.2514; ``signoff sim`` at tt in both modes, 2026-12-24),
with 92 s of user time for both modes against 98 s. Tried first and
dropped: one deck that picks its stage with ngspice's ``.if``, which stops
on the kit's models (``Undefined parameter [rrdl]``). Not tried: ``alter``
on a single copy, since it changes values and cannot change which nets an
instance joins. JOBS now
follows the core count, up to 8.

Taken so far: ``xtrtol=3`` in the convert benches
(``bench_cosim_trtol.rst``), which took the CPU time from 183.7 to 178.7
minutes and the convert bench's sum from 75 to 64 minutes.

The clean-clone run of 51361e5 (2026-12-24, 8 cores, eight simulations at a
time) took 32.6 minutes and 161.3 CPU-minutes (user 9545.7 s, system
132.2 s), every configuration SIGNOFF PASS. The run before, of 6792f72 with
four at a time, took 188.4; with the scatter between runs of one commit found
below (18 CPU-minutes), eight at a time showed no CPU cost over four.
By run folder (first to last file written):

========================================  ===============================================
Part                                      Time
========================================  ===============================================
converter's rows (signoff's spec check)   19.9 min wall
convert, five corners                     10.4 to 12.1 min, 18.9 at ff_cold
convert_slow, tt                          13.3 min
model, five corners                       3.3 to 3.7 min, 7.1 at ff_cold
residue, five corners                     2.8 to 3.2 min, 7.1 at ff_cold
stability, ten runs                       under 2 min each
faults, three                             11.8 min wall
bias fault, model bench at five corners   3.2 to 4.1 min, 8.4 at ff_cold, two at a time
========================================  ===============================================

So the wall time is now set by ff_cold: the convert bench there is the last
of the rows to end, and the bias fault's model bench there is the last of
the faults.

Tried and not taken: the model bench running its comparator ramps and its
noise deck beside its pipeline run, and the convert bench its comparator
ramps beside its converter run, one ngspice process each (commit 3d56b0f).
At ff_cold, with other runs on the machine (``signoff sim``, 2026-12-24),
the ramps and the noise deck took 36 s of the model bench's 8.0 minutes. The
clean-clone run of 3d56b0f (2026-12-25, 8 cores, nothing else on the machine)
ended ``SIGNOFF PASS`` but took 33.8 minutes and 170.3 CPU-minutes (user
10,106.8 s, system 112.4 s), against 32.6 and 161.3 for 51361e5: the faults
ended 38 s sooner (669 s against 707), but the rows took 113 s longer (1,309 s
against 1,196), where the extra processes start beside eight runs that already
fill the cores. With no gain shown and more CPU time, the change was taken out
again (commit 0c5f4d1, whose code is that of 51361e5). The clean-clone run of
0c5f4d1 (2026-12-25, 8 cores, nothing else on the machine) ended ``SIGNOFF
PASS`` in 36.6 minutes and 179.5 CPU-minutes (user 10,648.8 s, system 123.9 s;
rows 1,374 s, faults 764 s): the same code as 51361e5 took 4 minutes and 18
CPU-minutes more. The scatter between runs of one commit is thus at least
that large, and the run of 3d56b0f lies inside it: the side-by-side decks
showed neither a gain nor a loss.

The clean-clone run of 0d00012 (2026-12-25, 8 cores, nothing else running,
on a later session's machine), whose code is that of 0c5f4d1 with documents
only on top, ended ``SIGNOFF PASS`` but took 56.7 minutes and 256.1
CPU-minutes (user 15,209.2 s, system 157.8 s; rows 1,994 s, faults
1,337 s), 42% over the project's budget of 180 CPU-minutes. The model
bench's stage deck at tt from that run (extracted core), rerun alone on the
same machine, took 309 s of user time, against 252 s on the earlier machine
for the branch's heavier deck below. With the code unchanged, the machine
set the difference.

What bounds ff_cold, measured on the model bench's pipeline deck with ngspice's
``rusage`` (the decks of ``signoff run`` at commit 66de483 on the branch named
below, with the core, pairs and comparators extracted, each rerun alone on the
machine, 2026-12-25): 8,916 accepted and 1,540 rejected time points and 86,614 Newton
iterations at ff_cold, 8.3 a time point, against 7,176, 1,207 and 41,346 at tt,
4.9 a time point; 481 s against 252 s. Loading the devices takes 78% of the
time at ff_cold and 76% at tt.

The drawn pair and comparator in every converter bench, tried and not landed
-----------------------------------------------------------------------------

The issue that draws the pair and the comparator into the converter's benches
was built on the branch ``blocks`` (commits 95bde1f to 907434c). Every row
held at every corner there, and the over-range record was renewed with the
three drawn blocks (design review R22 to R24 on that branch). Its clean-clone
``.ci/run`` (commit 37f92c5, 2026-12-25, 8 cores) ended ``SIGNOFF PASS`` for
all four configurations but took 42.0 minutes and 230.9 CPU-minutes (user
13,716.8 s, system 140.6 s, peak 1.34 GB), against 32.6 and 161.3 without
them; one over-range run of the project's shared the machine for the first
20 minutes. By run folder: convert 95 minutes over five corners (27.0 at
ff_cold), stability 31, residue 30, model 29, the bias fault's model benches
23, convert_slow 21.

The extraction itself costs the converter benches about a fifth: the convert
deck cut to 14 clocks at tt, four variants side by side, took 200.6 s with the
core, pairs and comparators extracted, 183.0 s with the comparators from their
schematic, 187.2 s with the pairs from theirs, and 164.0 s with both from
their schematics (the convert deck of the clean-clone run of 37f92c5 with its
cell netlist edited, ngspice, 2026-12-25). The stability bench holds a third amplifier per
stage of the pair (the schematic reference of design review R23).

A CI of 230.9 CPU-minutes is over the project's budget of 180 and close to the
240 that a 2-core CI with 120 minutes can give, so the integration stays on its
branch until the converter benches' time is cut. The figures above are the
measure of what has to be cut: about 50 CPU-minutes.
