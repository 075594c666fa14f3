Output wiring of the drawn core, three attempts
===============================================

The aim was 50 fF or less of extracted wiring capacitance on each output of
amplifier 1 (``outp``, ``outn``), against 120.8 fF in the core of commit
c2cf958. Each figure below is the sum of every wiring capacitor that Magic
extracts on ``outp`` (``signoff extract signoff/core.toml core``, C only),
read from ``build/extracted/core.spice``.

=====  ==================================================================  ========
Try    Change to ``layout/core.tcl``                                       outp, fF
=====  ==================================================================  ========
0      none (commit c2cf958)                                               120.8
1      grounded shields between the summing-side and output tracks of      123.4
       the stage-switch bus
2      reference selection moved out of the outputs' span, above the       111.1
       capacitor array
3      summing-side switches in a row of their own, stage 2's reference    99.7
       selection under the array (commit c833a3a)
=====  ==================================================================  ========

What is left after try 3, by the net at the other end: 25.8 fF to vss,
21.6 fF to the Miller capacitor's top plate ``za``, 8.0 fF to the CMFB
sensing node ``cmc``, 7.3 fF to vdd, 6.5 fF to ``outn`` and under 5 fF to
each other net. The 21.6 fF to ``za`` and about 6 fF of those to ``cmc`` are
the fringe between the plates of the amplifier's own MIM capacitors, which
Magic extracts beside the device (a lone 14.85 um MIM cell extracts with
20.2 fF between its plates). They add to the Miller and sensing capacitors
rather than load the output, so the wiring that loads it is about 70 fF.

The rest is the length of the output trunks, which run from the stage
switches past the CMFB switches and the amplifier down to the Miller
capacitors, about 100 um of metal2 beside other trunks, and the output
tracks that cross the whole width of each bus for symmetry. Reaching 50 fF
needs the amplifier's second stage, the Miller capacitors and the feedback
switches placed side by side, which is a new floorplan of the amplifier and
was not done. With try 3, stage 1's phase margin on the extracted core is
66.4 degrees at ff_hot (core_loop, 4 MS/s), within the aim of 66 degrees.
