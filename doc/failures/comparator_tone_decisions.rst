Wrong stage 1 decisions with a fast input
=========================================

The model bench's tracking run (a full-scale tone at 7/16 of fs through the
whole pipeline, tt, 2026-12-23) showed stage 1 taking decisions that leave
its residue outside +-Vref: 2 of the 16 samples. At one of them the input was
-27 mV and the stage took D = +1, so the residue was -0.644 V. The residue
always agrees with the decision that the DAC used, so the residue and
tracking rows cannot see it, and the 32 DC levels of the convert bench never
change stage 1's decision the other way between two samples.

What was seen
-------------

- On the waveform the comparator of the +Vref/4 threshold first cleared its
  bit, and about 1 ns later ``hi`` rose too and set the bit again, so both
  regeneration nodes fell.
- At the strobe the ladder taps t5 and t3 fell by about 100 mV together and
  their difference fell from 150 mV to 113 to 125 mV.
- The comparator alone, on a slow ramp at ss_cold with its taps held by
  ideal sources, decided wrongly at inputs 25 to 77 mV above its threshold
  at ngspice's default ``reltol``, and cleanly at ``reltol=1e-5``, where it
  trips within 2 mV of the threshold. This is the time-step effect of
  ``comparator_time_step.rst``.
- With the ladder's taps and ``reltol=1e-5`` the trip point sits 15 to 24 mV
  below the threshold at the five corners, with under 1 mV of memory of the
  previous decision. The kick of the reference pair on the taps is the
  likely cause of that offset, which redundancy absorbs.

Cause and fix
-------------

The whole-pipeline decks run at the default ``reltol``, where a comparator's
decision is set by the time step. The same tracking deck at tt run again with
``reltol=1e-4`` gave no decision beyond the redundancy in its 16 samples,
against 2 at the default, so the wrong decisions were numerical and the
circuit is not at fault. The model bench's comparator ramps now run at
``reltol=1e-5``. Its tracking run stays at the default, because at
``reltol=1e-4`` it took about four times as long (and at ``reltol=1e-5`` its
operating point failed). That run pairs each residue with the decision that
the DAC used, so its fits do not depend on which decision was taken.
