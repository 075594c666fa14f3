Regular-Vt PMOS starves the amplifier
=====================================

The first operating point of the shared amplifier (stability bench, tt, 4 MS/s,
schematic) had its second stage at 1 uA instead of 18 uA and its replica branch
at 72 nA instead of 2 uA. The node ``y`` sat at 4 mV, so the nulling devices
were off and the Miller capacitor saw about 1 Mohm in series.

The cause is the threshold of ``sky130_fd_pr__pfet_01v8``, about 1 V. A 20/0.5
device at 18 uA needs 1.07 V of Vsg at tt and 1.21 V at ss_cold (one diode-connected
device, operating point at tt and at ss with -40 C, kit models), so the stack
of ``xrep`` and ``xzrep`` cannot fit under the supply, and the first-stage loads
leave the input pair with little headroom.

Every PMOS of ``ota`` is now ``sky130_fd_pr__pfet_01v8_lvt`` (0.52 V at tt and
0.72 V at ss_cold for the same device in the same run), with the sizes unchanged.
