Nulling resistor far above 1/gm2
================================

With low-Vt PMOS the amplifier was stable at tt in the 4 MS/s mode, but the
stability bench gave 41 to 52 degrees in the 0.5 MS/s mode at tt and 38 degrees
for stage 6 at ss_cold (schematic). The loop gain flattened well before the
crossover, which moved up to 70 MHz.

The nulling devices run near weak inversion, and their gate drive is the Vsg
of ``xzrep`` less the amount by which the first stage sits below ``x``. The
first-stage common-mode loop left ``d1`` 25 to 40 mV below ``x``, because
``xcdio`` (2/1) and the loads (5/1) did not keep their 2.5:1 ratio and
``xctail`` (1.6/2) lost current near its saturation edge at ss_cold. That
raised the resistance to 8 to 15 times 1/gm2, so the zero fell under the
crossover.

The loads are now two units of ``xcdio`` (2.5/1) each, ``xctail`` has the size of
the bias diode (5 uA, half of it through ``xsref``), the sense pair and
``xsref`` are low-Vt 1/1 units so ``ctail`` stays above 0.35 V at ss_cold, and
the nulling devices are 28/0.35 instead of 7/0.35.
