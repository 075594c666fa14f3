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

A stability run holds 2.8 GB from the moment its netlist is expanded, before
any analysis (656,000 lines after expansion, 1,703 equations before the
matrix is built). Its deck holds about 4,800 transistors: the loads (the
next stage and the comparators of each of the six configurations) about
2,260, the stage networks about 1,400, and the amplifiers with their probed
copies about 1,100. Each kit transistor is a subcircuit whose model cards
ngspice copies for every instance, about 0.75 MB each in a deck of 200
identical devices, although signoff's ngbehavior=hsa already keeps only the
bins in use. Eight such runs would not fit in 23 GB beside the other
benches, so JOBS stays 4. Fewer transistors in one deck (the configurations
run one after another on one copy, changed by ``alter``) is the way left.

Taken so far: ``xtrtol=3`` in the convert benches
(``bench_cosim_trtol.rst``), which took the CPU time from 183.7 to 178.7
minutes and the convert bench's sum from 75 to 64 minutes.
