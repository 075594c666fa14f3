Latched bits read at a clock edge in the whole-pipeline decks
=============================================================

The first tone record on the mended circuit (``make tone``, 2026-12-24)
gave 12.95 dB SINAD at ss_cold in the 0.5 MS/s mode, where the residues of
stages 1 to 3 were each within a few millivolts of the ideal transfer of
the decision that their DAC had used. The model bench in the same mode at
ss_hot fitted stage 4 a gain of 0.37, and the tone bench at ss_cold in the
4 MS/s mode found no operating point at ``reltol=1e-4``.

Cause
-----

Three faults of the benches, none of the circuit.

1. The decks read every comparator's latched bit 2 ns before the even
   edge, which is about 4 ns after clk rises. A waveform of the tone run at
   ss_cold in the 0.5 MS/s mode showed both latches of stage 2 flip from 0
   to 1 in one 2.2 ns time step right after clk rose, with both latch inputs
   high (1.64 and 1.75 V) and the comparator still in reset; its decision
   came 3 ns later. A NAND latch with both inputs high cannot flip, so the
   flip is the solver's, after a long quiet phase. The bench then paired
   a sample with a bit that the DAC had not used. The converter's own
   capture, on the edge half a period after each decision, was not
   affected: the over-range record's codes at ss_cold in that mode were
   exact.
2. The tone bench started from the operating point with three warm clocks.
   At ss_cold in the 0.5 MS/s mode amplifier 1's output common mode rose from
   0.28 V at the first clock and settled after about seven, and stage 2's
   comparators took no decision before the eighth.
3. At ``reltol=1e-4`` ngspice found no operating point at ss_cold in the
   4 MS/s mode and fell back to a transient operating point that ran for
   more than an hour.

Fix
---

``benches/model/characterise.py`` reads each bit a quarter period after its
decision, before the next clock edge, for the model, convert and tone
benches. The tone bench starts from a supply ramp of 0.5 us (every source
from 0 V) with twelve warm clocks, and judges its hold reads from the first
counted clock; the model bench takes twelve warm clocks in the 0.5 MS/s
mode. The tone at ss_cold in the 0.5 MS/s mode then gave 49.92 dB.
