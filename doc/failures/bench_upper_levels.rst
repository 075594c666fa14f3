Whole-converter benches without the upper netlist levels
========================================================

The first CI run of the convert, convert_slow and residue benches stopped at
once with ``unknown subckt: ... pipeline`` at every corner. signoff supplies
only the leaf cells listed in the configuration, and the benches did not
include the levels above them (mdac, mdac_a, core, pair, flash and pipeline).

Those levels are now included once, in ``benches/analog_top.inc``, which every
whole-converter bench reads.
