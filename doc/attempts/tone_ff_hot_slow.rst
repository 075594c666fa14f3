Tone SINAD at ff_hot in the 0.5 MS/s mode, three attempts
=========================================================

The aim is a SINAD of at least 47.5 dB on a noiseless 64-point tone at
31/64 of fs through the whole converter on transistors, at every corner in
both modes (design review R25). The tone record (``make tone``, 2026-12-24,
commit b234130 and its successors, extracted core) meets it everywhere but
at ff_hot in the 0.5 MS/s mode: 47.05 dB, with 48% of the error power in
the third harmonic, most of it in stage 1's residue (0.12 LSB of third
harmonic, input-referred) and the rest in stage 2's. The model on the same
instants gives 47.56 dB, so its fitted terms see the distortion. The same
corner and mode is where amplifier 1's loop gain is lowest (45.3 dB,
core_loop) and where the over-range follower misses
(``failures/overrange_follower_ff_hot.rst``).

Each attempt below changes one thing in a copy of ``netlist/ota.spice`` and
runs the tone bench at ff_hot in the 0.5 MS/s mode with the core on its
schematic (``signoff sim`` on a copy of the tone configuration without the
core's layout, 2026-12-24), against the same run of the unchanged
schematic. The schematic core gives 48.05 dB, so the drawn core costs about
1 dB here.

=====  ===================================================================  =========
Try    Change to the amplifier (schematic core)                              SINAD, dB
=====  ===================================================================  =========
0      none                                                                  48.05
1      gap-reset devices ``xgap`` and ``xgapz`` 5.7/1 instead of 5.7/0.5,    48.05
       less off leakage across the first stage at 125 C
2      second-stage sinks ``xsinka``, ``xsinkb`` 14.4/4 instead of 7.2/2,    47.80
       twice their output resistance at the same current
3      first-stage loads and ``xcdio`` 5/2 instead of 2.5/1, more            49.43
       first-stage gain at the same current
=====  ===================================================================  =========

Try 1 changed nothing, so the gap devices' leakage is not the cause. Try 2
made it slightly worse. Try 3 gave 1.4 dB more than the unchanged schematic
(49.43 against 48.05 dB): more first-stage gain at the same current cuts the
distortion that the low loop gain in the slow mode leaves at ff_hot (45.3 dB
on the extracted core, core_loop).

Try 3 was not taken at first, because it changes the amplifier's devices in
the drawn core (its loads are drawn by ``layout/core.tcl``) and the larger
loads add capacitance on the first stage's outputs.

Taken
-----

Try 3 is now in the design (commit 2f4d50e), drawn in the core, with one
more change that its phase margin needed. On the extracted core
(``signoff run signoff/core.toml``, 2026-12-24) the 5/2 loads raised
amplifier 1's loop gain at ff_hot in the 0.5 MS/s mode from 45.3 to
48.1 dB but cut its phase margin at ff_hot at 4 MS/s from 66.4 to 65.6
degrees, under the 66-degree target. Loads of 2.5/2 kept the margin
(69.1 degrees) but gave no gain (45.1 dB), because their larger Vsg leaves
them less drain-source voltage above saturation. Narrower nulling devices
moved the margin back: 5/0.35 gave 66.8 degrees and 4.5/0.35 gave 68.1
degrees at ff_hot, with 88.9 degrees at ss_cold in the 0.5 MS/s mode, so
the zero has not fallen under the crossover there. The design takes 5/2
loads with 4.5/0.35 nulling devices.

With them the tone bench at ff_hot in the 0.5 MS/s mode on the extracted
core (``signoff sim records/tone.toml tone --corner ff_hot --at slow=1``,
2026-12-24) gives 47.67 dB against 47.05 dB before, with stage 1's third
harmonic down from 0.12 to 0.095 LSB. The tone record with the new
amplifier (``make tone``, 2026-12-24, commit 2f4d50e, ``records.md``) gives
47.67 dB at ff_hot in the 0.5 MS/s mode and 48.14 to 50.59 dB at every
other corner and mode, so the aim of 47.5 dB is met everywhere, with the
model within 0.98 dB of the transistors (ss_cold at 4 MS/s and ff_hot at
0.5 MS/s); the pending row is removed. The margin at ff_hot in the slow
mode is 0.17 dB.
