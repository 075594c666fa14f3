Comparator trip point set by the time step
==========================================

At ngspice's default ``reltol`` the trip point of the offset bench moved by
more than 100 mV (offset bench at tt, schematic), because the time step error in the
regeneration was larger than the input difference being resolved.

The offset bench sets ``reltol=1e-5``. At that setting the result agrees with
a run on fixed 20 ps steps.
