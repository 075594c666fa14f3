Four simulations at a time on a 2-core machine
==============================================

The Makefile ran ``signoff run`` with ``-j 4`` on every machine, a figure
chosen for memory (a stability run holds about 2.7 GB). A clean-clone
``.ci/run`` of commit 9bc72fc pinned to 2 cores with ``taskset`` (2026-12-23),
as on a 2-core CI machine, ran the convert bench at four corners at once,
each ngspice at half a core: 21 minutes after they started, each had 10.7
CPU-minutes. The convert deck alone takes 12.3 CPU-minutes at tt, and
convert_slow, whose time-out is 30 minutes, would have stretched the same
way. The run was stopped there, before any time-out, so none was seen.

The Makefile now gives ``JOBS`` the smaller of 4 and the cores that the
process may use (``nproc``, which follows ``taskset``). The clean-clone run
of commit 3cb258b pinned to 2 cores ran two simulations at a time, each at a
whole core, and finished in 79 minutes with 142.5 CPU-minutes.
