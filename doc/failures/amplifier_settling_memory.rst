Third harmonic at ss_cold from amplifier 1's settling
=====================================================

A near-Nyquist tone (15/32 of fs, 0.595 V peak, 32 points) through the whole
converter with the extracted core gave 44.95 dB SINAD at ss_cold against
49.5 dB for an ideal quantiser on the same sample instants, with 48% of the
error power in the third harmonic. At tt the same run gave 52.1 dB, level
with the quantiser (diagnostic tone runs through ``signoff sim``, 2026-12-23,
commit c2cf958). Stage 1's residue held most of it: against the ideal
transfer of the voltage on stage 1's capacitors, the residue error had a
third-harmonic component of 0.35 LSB input-referred, and a cubic term in the
ideal residue (-4.6 LSB/V^3) took the fit's rest from 0.29 to 0.12 LSB rms.

Cause
-----

A deck of alternating full-scale levels showed the mechanism at ss_cold.
A residue of +0.57 V after one of -0.55 V was still moving by 3.7 mV in the
last 5 ns of the amplify phase, and ended 8 mV short, while the same residue
after a sample of the same sign ended within 0.3 mV. The amplifier slewed
for about 20 ns (10 uA into 450 fF is 22 V/us), then settled with a time
constant of about 17 ns, and the charge kicked onto the summing node at the
start of the phase depends on the previous residue, so the error depended
on the previous sample. Near Nyquist that dependence folds into a third
harmonic. A low-frequency tone keeps the previous sample close to the
present one and shows little of it.

The gap reset did not clear the amplifier either. The nulling devices hold
the Miller capacitors' charge against ``xgap`` for several nanoseconds at
ss_cold, so each phase started from the last residue's polarity.

Fix
---

The bias block now feeds each amplifier 7.5 uA instead of 5 uA, so every
current of the amplifier is 1.5 times larger (tail 15 uA, second stage
27 uA), ``xgapz`` shorts the Miller nodes za and zb during the gap reset,
and the nulling devices are 5.5/0.35 instead of 7/0.35 to keep the phase
margin at ff_hot. On the schematic at ss_cold the alternating deck then ends
every full-scale residue within 0.6 mV of its neighbour of the other history
(0.5 mV with twice the current, 8 mV before), and the worst phase margin at
ff_hot is 72 degrees without wiring. Twice the current settled as well but
left 66 degrees at ff_hot without wiring. The power at tt rises by about
150 uW at 4 MS/s, well inside the specification's 1.5 mW.
