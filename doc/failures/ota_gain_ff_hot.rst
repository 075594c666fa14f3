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
current density and doubles the channel length. The gap reset is one
low-Vt PMOS, 5.7/0.5. The first stage sits within a Vsg of vdd, so the PMOS
alone conducts there, and the longer channel leaks less than the 0.35 um
devices of the gate (a 4/0.35 low-Vt PMOS left 42.9 dB, the 5.7/0.5 device
44.5 dB, on the extracted core). A regular-Vt PMOS leaked least but barely
turned on at ss_cold, where the residue bench gave 0.88 to 0.95 LSB. The
larger second-stage gate lowered the pole at the first-stage output, so
the Miller capacitors and the nulling devices were resized (see
``ota_nulling_cold_slow.rst``).

After the fix the probe gave 46.8 dB in the slow mode at ff_hot and 52.5 dB
at 4 MS/s (schematic). With the nulling devices and the gap switch as they
are now, ``core_loop`` gives 44.5 dB in the slow mode at ff_hot and 50.6 dB
at 4 MS/s on the extracted core (1 kHz, 2026-12-22). The project row ``core_loop_gain`` in
the core's configuration holds at least 42 dB at every corner in both
modes, which keeps stage 1's gain error under half an LSB at a full-scale
residue.
