Amplifier gain lost at fast and hot
===================================

At ff, 1.9 V and 125 C the converter gave code errors up to 2 LSB in the
0.5 MS/s mode and 1 LSB at 4 MS/s, and stage 1's residue came out about 1%
short of ideal. A loop-gain probe of amplifier 1 in the stage 1
configuration (schematic, Tian's method, 1 kHz) gave 31.9 dB in the slow
mode at ff_hot and 40.8 dB at 4 MS/s, against 50.3 dB at tt.

Three things pulled the gain down at hot:

- The second stage (``xouta``, low-Vt 20/0.5) had too short a channel, so
  its output resistance fell with temperature and supply.
- The gap-reset switch across the first-stage outputs was a low-Vt
  transmission gate. Its off leakage, about 0.5 uS at ff_hot, lay across
  ``d1a`` and ``d1b`` and was comparable to the first stage's own output
  conductance in the slow mode, where every current is divided by 8.
- The first-stage loads sit at a source-drain voltage of one second-stage
  Vsg, which is smallest at fast and hot, so they leave saturation first.

The second stage is now 40/1 with its replica 4.44/1, which keeps the
current density and doubles the channel length, and the gap reset is one
regular-Vt PMOS (4/0.35). The first stage sits within a Vsg of vdd, so the
PMOS alone conducts there. The larger second-stage gate lowered the pole at
the first-stage output, so the Miller capacitors grew to 400 fF and the
nulling devices were resized.

After the fix the probe gave 46.8 dB in the slow mode at ff_hot and 52.5 dB
at 4 MS/s (schematic). On the extracted core, ``core_loop`` gives 45.0 dB
in the slow mode at ff_hot (1 kHz). The project row ``core_loop_gain`` in
the core's configuration holds at least 42 dB at every corner in both
modes, which keeps stage 1's gain error under half an LSB at a full-scale
residue.
