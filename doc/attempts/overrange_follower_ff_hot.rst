Over-range follower at ff_hot in the 0.5 MS/s mode, three attempts
==================================================================

The aim is every in-range level after a ±0.65 V or ±0.7 V level within
1 LSB, at tt, ss_cold and ff_hot in both modes (design review R20). The
over-range record (``make overrange``, 2026-12-24, extracted core) meets it
except at ff_hot in the 0.5 MS/s mode, where the far-end level after
-0.7 V reads 2 LSB low (level 31). The memory sits in stage 2's residue and
stays with every signal coupling of the extraction moved to ground
(``failures/overrange_follower_ff_hot.rst``).

Each attempt changes one thing in a copy of ``netlist/ota.spice`` and runs
the over-range bench at ff_hot in the 0.5 MS/s mode with the core on its
schematic (``signoff sim`` on a copy of the over-range configuration
without the core's layout, 2026-12-24). The code errors of the 32 levels
(the even ones are the over-range levels, every one of which clipped
correctly):

=====  ========================================  ========  =============================================
Try    Change to the amplifier                   Largest   Followers off (levels)
=====  ========================================  ========  =============================================
-      none, extracted core (the record)          2 LSB    5, 7, 13, 15, 21, 23, 25, 27, 29 by 1; 31 by 2
0      none, schematic core                       1 LSB    5, 7, 13, 15, 21, 23, 29, 31 by 1
1      gap-reset devices 5.7/1 (was 5.7/0.5)      1 LSB    as try 0
2      first-stage loads and xcdio 5/2 (2.5/1)    1 LSB    7, 13, 15, 21, 23, 29, 31 by 1
3      second-stage sinks 14.4/4 (7.2/2)          1 LSB    5, 7, 13, 15, 21, 23, 25, 29, 31 by 1
=====  ========================================  ========  =============================================

On the schematic core the follower stays within 1 LSB, so the drawn core's
wiring load (not its couplings) adds the last LSB at the far end. Every
level after +0.7 V still reads 1 LSB high and after -0.7 V 1 LSB low, which
none of the tries removes; try 2, the first-stage loads that also gave the
tone 1.4 dB more at this corner (``attempts/tone_ff_hot_slow.rst``), removes
one of them, and try 3 adds one.

None of the tries was taken into the design at first.

Taken
-----

Try 2 is now in the design (commit 2f4d50e), drawn in the core, with
nulling devices of 4.5/0.35 that give back the phase margin that the larger
loads took (``attempts/tone_ff_hot_slow.rst``). On the extracted core the
over-range record (``make overrange``, 2026-12-24, commit 2f4d50e) gives
1 LSB at ff_hot in the 0.5 MS/s mode (levels 21, 23, 29 and 31 by 1) and
0 LSB at ff_hot at 4 MS/s, so the aim is met at every corner and mode that
it names and the row ``overrange_follower`` is off ``signoff/pending``.
