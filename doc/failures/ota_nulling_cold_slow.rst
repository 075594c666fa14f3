Nulling device cut off at slow and cold
=======================================

After the second stage grew to 40/1 for gain at ff_hot, the Miller
capacitors grew to 400 fF and the nulling devices shrank to 14/0.35 to hold
the phase margin at ff_hot in the 4 MS/s mode (67.8 degrees, stage 1,
schematic). The stability bench then gave 39.7 to 49.5 degrees for stages 3
to 6 at ss_cold in the 0.5 MS/s mode, with the crossover at 7.7 to
10.7 MHz instead of about 2 MHz (schematic, 2026-12-22).

The nulling devices take their gate drive from ``xzrep``, which ran at
0.25 uA in the slow mode with a W/L of 4.4. At ss_cold that is weak
inversion, where the few tens of mV that ``d1`` sits below ``x`` raise the
resistance many times. The zero fell under the crossover and the loop gain
flattened, as in the earlier failure with 7/0.35 devices. Widening the
nulling devices fixes the cold corner but costs margin at ff_hot (28/0.35
gave 102 degrees at ss_cold in the slow mode and 61.0 at ff_hot).

``xzrep`` is now 0.5/0.35, so it runs near strong inversion in both modes and
its Vsg is less sensitive to that offset, and the nulling devices are
7/0.35. The Miller capacitors are 450 fF. On the schematic (stability bench,
every stage, 2026-12-22) the worst margins became 70.4 degrees at ff_hot
(4 MS/s) and 97.5 degrees at ss_cold (0.5 MS/s).
