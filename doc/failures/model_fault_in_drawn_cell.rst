Planted model fault in a drawn cell
===================================

The first planted circuit fault aimed at the model's sndr row was a patch to
the reference selection (dacsel). Dacsel is part of the drawn core, so the
patched schematic no longer matched the core's layout, and the core's LVS
failed under the fault before any simulation ran: the fault would have been
caught by LVS, not by the model that it was meant to test.

The fault now patches the bias block, which stays a schematic in every bench
(``tests/faults/bias_short_enables_swapped.patch``): the enables of its
fast-mode short are swapped, and the model bench's sndr row falls at every
corner (worst 15.1 dB at ss_cold, from the model, in the clean-clone runs of
commits 54317b6 and 3cb258b).
