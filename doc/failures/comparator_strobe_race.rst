Comparator kickback on the sampled residue
==========================================

The first residue run at tt measured stage 1's residue 0.93 LSB from its
ideal value, although the amplifier had settled to within 0.1 LSB about 60 ns
before the end of the phase. The next stage's comparators strobed on the same
edge that opens its top-plate switches. Their tail devices turned on while the
top plates were still closing, and the kickback moved the residue by about
9 mV just as it was sampled.

Each comparator now delays its own strobe by about 0.7 ns at tt with a 1 um long
inverter into 25 fF, followed by a buffer. The top plates are open before the
latch moves, and the residue error at tt fell to 0.12 LSB (residue bench at
tt, schematic). The decision at 5 mV overdrive now takes 1.5 ns from the clock
edge instead of 0.8 ns (offset bench at tt, schematic), well inside the gap.
