Model difference at the end codes from a cubic fit
==================================================

In the clean-clone CI run of commit 6e427c6 (2026-12-23) the convert bench's
model differed from the transistors by 2 LSB at ss_cold, at level 0 (model
code 2) and level 31 (model code 253), and by 1 LSB at the other corners.
The convert bench fitted each stage's gain, reference, offset and cubic
compression to the nine levels off the code centres that its run converts.
Those levels reach 0.55 V, and the end levels of the sweep lie at 0.598 V, so
the cubic term was extrapolated, and with nine points it came out between
-0.27 and +0.02 per square volt from stage to stage, far from the tone fit's
values at the same corner.

The convert bench now fits gain, reference and offset alone. Refitted from
the same runs, the model then agrees within 1 LSB at all five corners, with
the largest difference at ss_cold 1 LSB at level 30. The model bench keeps
the cubic term, because its sixteen tone samples span the full scale.
