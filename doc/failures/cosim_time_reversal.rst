Co-simulation time reversal at clock edges
==========================================

The first whole-converter run at tt (convert bench, schematic) stopped reporting after the correction
logic's first output change. At each rising clock edge Icarus produced the new
code a few picoseconds before the time step that ngspice had already accepted,
and the ``d_cosim`` model, set to a 10 ps output delay, asked ngspice to cut
the step back by a third of that delay. ngspice could not place a step so
close, landed before the logic's own time, and the Icarus shim reported a time
reversal at every edge.

The convert benches now give ``d_cosim`` a 1 ns output delay. Every analog step
is shorter than that near a clock edge, so each output is scheduled directly
and no step is cut back. The code is read a clock period after it is
registered, so the extra delay does not reach the measurement.
