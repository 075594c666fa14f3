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
  bit (``lo`` fell first, as it should), and about 1 ns later ``hi`` rose
  too and set the bit again, so both regeneration nodes fell.
- At the strobe the ladder taps t5 and t3, which every odd-stage comparator
  and the flash share, fell by about 100 mV together and their difference
  fell from 150 mV to 113 to 125 mV. The comparator's own note gives 40 mV of
  trip-point shift for 50 mV of common-mode difference between its pairs.
- The same comparator alone, with its taps from an unloaded ladder and the
  input stepped the same way (0.25 V, then -0.035 V), decides correctly.
- With slow ramps the comparator's trip point moves by 13 mV against its
  previous decision (-18 mV after a low decision and +8 mV after a high one,
  at a -5 mV centre). The model takes this as its comparators' memory.

Cause and fix
-------------

The common-mode step that the shared taps take at each strobe is the likely
cause, but it was not traced further. Candidate fixes are larger tap
decoupling, a tap buffer, or separate taps for stage 1. None was made, so
the item stays on the pending list as ``comparator_tone_decisions``, and the
model, which takes the comparators' offsets and memory but not the taps'
kickback, does not show this loss in its SNDR.
