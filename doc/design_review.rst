Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again later by reading the plan against the
specification. Each finding below is a case that was worked through by hand,
with the fix that the design carries and the check that covers it. The
figures in the failing cases are those hand estimates, not simulation
results, except where a row names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A regular-Vt transmission gate passing 0.9 V at ss_cold has both
       devices below threshold (about 150 kohm), so stage 1's top-plate
       switch needs about 80 ns to settle and a summing-node switch puts a
       pole at the loop's crossover.
     - serious
     - Every switch is a low-Vt gate with L = 0.35 um (``tgate``:
       2/0.35 NMOS, 4/0.35 PMOS), sized so that Ron times the capacitance
       of one gate stays under 10 ns.
     - ``tgate`` bench at every corner with the project row
       ``switch_ronc`` (at most 10 ns); ``residue_error`` and
       ``pm_stage1`` at ss_cold.
   * - R2
     - The near-Nyquist SNDR row cannot see signal-dependent tracking delay
       of the input network, because the only transistor comparison is a DC
       sweep.
     - serious
     - The model bench is to track the stage 1 input network on a moving
       tone and fit the tracking term.
     - Not built yet: the model and its bench are on the pending list.
   * - R3
     - Nine whole-converter transients a pass overrun CI on a 2-core
       machine.
     - serious
     - Five whole-converter runs a pass; the model agreement is to be
       printed by the convert bench itself; planted faults aim at short
       benches.
     - The measured CPU time of one convert run at tt, given in the
       README's results.
   * - R4
     - Minimum-size latch devices in a dual-pair StrongARM give 34 mV of
       offset (3 sigma), above the 30 mV row.
     - serious
     - Regular-Vt input pairs of 4 um^2 a device (4/1) and latch devices of
       0.45 um^2 (1.5/0.3).
     - ``comparator_offset`` over 50 seeded samples.
   * - R5
     - A shared amplifier that starts each phase from its other stage's
       residue slews up to 1.2 V in a 107 ns window.
     - minor
     - The gap reset shorts each amplifier's inputs together and its
       outputs together during the non-overlap gap.
     - ``residue_error`` with full-scale samples ahead of each measured one.
   * - R6
     - Without stage 1's comparators in the residue bench, an ideal source
       stands between blocks, and an ideal residue taken from the nominal D
       reads a small offset as a 64 LSB error.
     - minor
     - The residue bench runs the whole converter, and the ideal residue
       uses the D that stage 1's comparators latched.
     - The residue measurement's own tests, which force each D in both
       orders (``tests/test_measure.py``).
   * - R7
     - The valid flag rose while the bias was still settling, and a change
       of ``slow`` left samples in flight marked valid.
     - minor
     - Valid is to be cleared by reset and by each edge of the synchronised
       ``slow`` and held low for 128 clock cycles.
     - Not built yet: the control logic and its bench are on the pending
       list.
   * - R8
     - An over-range sample leaves the shared amplifier's summing node off
       by about 0.12 V, which carries into the next sample.
     - minor
     - The gap reset of R5.
     - Not run yet: a recorded convert run with +-0.65 V levels ahead of
       mid-scale levels, listed as pending.

A second reading of the plan against the specification found four more
cases. They were worked through by hand. R9 and R10 are covered by the
residue bench on the whole converter. R11 and R12 concern the model and
the control logic, which are not built yet, so each stands as a rule in
this table and as an item on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Inputs +0.6 V then -0.6 V. The gap reset shorts the amplifier's
       inputs and outputs but not its first-stage outputs, so the Miller
       capacitors keep the last residue and the second stage drives the
       output back towards it when the gap ends. Stage 1 then slews 1.2 V
       instead of 0.6 V.
     - serious
     - A gap-reset switch across the first-stage outputs inside the
       amplifier (``xgap`` in ``ota``), which equalises both plates of the
       Miller capacitors. Its parasitics are in the stability bench.
     - ``residue_error`` with a full-scale sample of the opposite residue
       ahead of each measured sample; ``pm_stage1`` to ``pm_stage6``. A
       residue run at ss_cold with the switch removed gave 0.55 LSB, against
       0.10 LSB with it (schematic, 2026-12-22).
   * - R10
     - The residue bench applied only +-150 mV +- 3 mV. Each of these
       leaves stage 2 at a residue of about 12 mV, so amplifier 1 never
       entered stage 1's amplify phase from a large residue.
     - serious
     - Each measured threshold sample follows a full-scale sample whose
       stage 2 residue has the opposite sign, and only the threshold
       samples are judged.
     - ``residue_error``.
   * - R11
     - Sixteen samples of a tone at 511/1024 of fs drift only 5 degrees
       from two opposite phases, so a tracking delay that changes with
       signal level is never seen by the fit or by its check.
     - serious
     - The model bench is to take its sixteen tracking samples from a
       full-scale tone at 7/16 of fs, which visits sixteen evenly spaced
       phases, and keep 511/1024 for the SNDR run.
     - Not built yet: the model and its bench are on the pending list.
   * - R12
     - The clock rate may change while valid is low. A user who changes it
       late in the 128-cycle count gets about three valid codes that were
       converted at the old rate with the new bias, and the bias follows
       ``slow`` before the synchroniser clears valid.
     - serious
     - ``slow`` and the clock rate may change only while ``rst_n`` is low,
       and ``rst_n`` is released once both are stable, so the 128-cycle
       count covers settling and latency.
     - Not built yet: the control logic and its bench are on the pending
       list. The README states the rule.
