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
     - The model bench runs the whole pipeline on a full-scale tone and fits
       stage 1's sampled value as the input less a delay, which is a
       quadratic in the input level, times the input's slope. The model
       samples each input the same way.
     - The project row ``tracking_match`` (model bench, every corner):
       the model's stage 1 residues against the transistors' over the
       sixteen tracked samples, at most 0.5 LSB input-referred. The SNDR
       row runs the model with the fitted delay.
   * - R3
     - Nine whole-converter transients a pass overrun CI on a 2-core
       machine.
     - serious
     - Eleven whole-converter runs a pass (convert at the five corners,
       convert_slow at tt, residue at the five corners), held to the
       budget below; the model agreement is printed by the convert bench
       from its own run; planted faults aim at short benches (the Miller
       fault at amplifier 2's own loop bench, the layout fault at LVS).
       The model bench adds a 21-clock whole-pipeline run at each corner,
       which its planted fault repeats.
     - The CPU time (user plus system) of a whole ``.ci/run`` on a clean
       clone, which must stay under 180 CPU-minutes so that a 2-core
       machine finishes within 120 minutes. The clean-clone run of commit
       208768f (five corners, the extracted core and the core's own
       configuration) took 131.9 CPU-minutes and 33.5 minutes on 8 cores
       (2026-12-23). With the model, the logic bench and the flow, the run
       of commit 54317b6 took 198.1 CPU-minutes and 73 minutes while other
       simulations shared the machine, and a run of commit 3b114ca took
       217.0 CPU-minutes and 69 minutes on 8 cores, four simulations at a
       time. In that run the convert deck at tt took 20.3 minutes; the same
       deck alone on the idle machine took 12.3 CPU-minutes, so that run
       was slowed by the machine's load, whose cause was not found. The
       clean-clone run of commit 3cb258b, pinned to 2 cores with
       ``taskset`` as on a 2-core CI machine (sign-off then runs one
       simulation a core: four on 2 cores would have stretched each run
       towards its time-out), took 142.5 CPU-minutes and 79 minutes:
       convert 71, model 17, its planted fault 15, convert_slow 12,
       residue 11 and stability 9 (minutes from each run folder's files).
       The budget holds; the specification's aim of 30 minutes for CI does
       not (69 minutes on 8 cores).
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
     - Valid is cleared by reset and by each edge of the synchronised
       ``slow`` and held low for 128 clock cycles (``rtl/teapipe_logic.sv``).
     - The logic bench (``logic_failures``, ``logic_unknown``) checks the
       valid sequence after reset and after each change of ``slow`` made
       under reset, in both modes. The converter benches check that valid
       stays low through their window.
   * - R8
     - An over-range sample leaves the shared amplifier's summing node off
       by about 0.12 V, which carries into the next sample.
     - minor
     - The gap reset of R5.
     - The recorded over-range run (``make overrange``), which converts
       +-0.65 V and +-0.7 V levels, each followed by a level near
       mid-scale, at tt and ss_cold. Every over-range level clipped to 0
       or 255 at both corners, and the mid-scale follower of R8's case
       was right within 1 LSB. The followers near a threshold or the far
       end were off by up to 3 LSB at ss_cold (1 LSB at tt), which stays
       on the pending list (2026-12-23, extracted core). Its table is in
       ``doc/records.md``.

A second reading of the plan against the specification found four more
cases. They were worked through by hand. R9 and R10 are covered by the
residue bench on the whole converter, R11 by the model bench and R12 by the
logic bench.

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
     - The model bench takes its sixteen tracking samples from a
       full-scale tone at 7/16 of fs, which visits sixteen evenly spaced
       phases, and keeps 511/1024 for the SNDR run.
     - ``tracking_match`` and ``sndr`` (model bench).
   * - R12
     - The clock rate may change while valid is low. A user who changes it
       late in the 128-cycle count gets about three valid codes that were
       converted at the old rate with the new bias, and the bias follows
       ``slow`` before the synchroniser clears valid.
     - serious
     - ``slow`` and the clock rate may change only while ``rst_n`` is low,
       and ``rst_n`` is released once both are stable, so the 128-cycle
       count covers settling and latency.
     - The logic bench changes ``slow`` and the clock period only under
       reset and checks the valid sequence that follows. The datasheet
       states the rule.

Drawing the core and running the converter at fast and hot corners raised
six more cases (R13 to R18).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The convert benches run 45 clocks with reset released at clock 2,
       so a valid flag held low for 128 cycles after reset never rises in
       CI.
     - serious
     - The converter benches check that valid stays low through their
       window, the logic bench checks the whole sequence, and a recorded
       transistor run (``make valid-record``) lets valid rise. That run at tt
       (2026-12-23, fixture of commit 4278c01) saw valid rise 129.51 clock
       periods after the start, on the 128th rising edge after reset, and
       the first eight levels after it were within 1 LSB of their codes.
     - The convert and convert_slow benches fail if valid rises within
       their 48 and 43 clocks. The logic bench checks the rise on the
       128th rising edge after reset in the 4 MS/s mode and the 131st in
       the 0.5 MS/s mode. The recorded run is in the datasheet.
   * - R14
     - The stability bench built amplifier 1's configurations from the
       stage network and a separate ``ota``, so once the core was drawn,
       ``pm_stage1`` and ``pm_stage2`` would never see its layout.
     - serious
     - The core has a split pair of summing-node ports (stage side
       ``sump``, ``sumn``; amplifier side ``ampp``, ``ampn``) that the
       converter joins by net name. The stability bench opens amplifier 1's
       differential loops there, on the extracted core, at every corner in
       both modes. Amplifier 1's common-mode loops stay on a schematic copy
       with the wire loads estimated before the core was drawn, because
       the drawn core has no port on those loops.
     - ``pm_stage1`` and ``pm_stage2`` on the extracted core, and the
       core's own rows ``core_pm_stage1`` and ``core_loop_gain`` in
       ``signoff/core.toml``: in the clean-clone CI run of commit 208768f (2026-12-23) the worst
       were 65.8 and 71.6 degrees (ff_hot, 4 MS/s), and the core's own
       rows 65.6 degrees and 44.5 dB (ff_hot).
   * - R15
     - A model-moving fault planted in a drawn block's schematic never
       reaches the simulation of the extracted core.
     - serious
     - The model's fault is planted in the bias block, which stays a
       schematic in every bench. A first attempt in the DAC selection
       failed because that block is also part of the drawn core, whose LVS
       then no longer matched.
     - The fault ``bias_short_enables_swapped`` (the fast-mode short's
       enables swapped), caught by ``sndr``: 17.9 dB at tt with the patch
       (model bench, 2026-12-23).
   * - R16
     - The Makefile ran only ``signoff/teapipe*.toml``, so the core's own
       configuration would have been skipped with CI still green.
     - serious
     - ``make signoff`` runs every configuration in ``signoff/`` except
       the limits files.
     - The core's DRC, LVS and rows appear in CI's output.
   * - R17
     - A command-style convert bench that includes the converter again
       defines ``core`` twice, and ngspice keeps the first definition with
       only a warning.
     - serious
     - The command benches include signoff's netlist first, then the
       levels above the listed cells, and fail if any file that they
       include after it defines a listed cell again. The co-simulation
       path is written out.
     - ``benches/model/characterise.py`` checks every include before a
       run. The convert log at tt holds no redefinition of a listed cell;
       its only redefinition warnings are of ``tgate`` inside signoff's
       own netlist, which defines it once for each cell that uses it.
   * - R18
     - At ff, 1.9 V and 125 C the converter gave code errors up to 2 LSB in
       the 0.5 MS/s mode, and stage 1's residue came out about 1% short.
       Amplifier 1's loop gain in the slow mode was 31.9 dB there.
     - serious
     - A fifth locked corner, ff_hot. The amplifier's second stage is
       40/1 instead of 20/0.5, and its gap reset is one low-Vt 5.7/0.5
       PMOS, whose off leakage loads the first stage less than the
       0.35 um gate did (see ``doc/failures/ota_gain_ff_hot.rst``).
     - ``code_error`` and ``residue_error`` at ff_hot, the project row
       ``core_loop_gain`` (at least 42 dB at every corner in both modes,
       on the extracted core) and the crossing table: in the clean-clone CI run of commit 208768f (2026-12-23) the code
       error was 1 LSB and the residue error 0.328 LSB at ff_hot, and the
       loop gain 44.5 dB in the slow mode at ff_hot (31.9 dB before, on the
       schematic). The crossing at ff, 1.7 V, 125 C is in
       ``doc/records.md``.

The drawn core, runs of the landed tree with DC levels and an input sequence
kept outside the project, and transistor tone runs raised four more cases
that this step mends (R19 to R21 and R25); the comparators run on the
converter's ladder raised one that the documents state (R26). R22 to R24
concern the drawing of the pair and are taken up with it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The drawn core's summing-side couplings gave the converter a gain
       error: stage 1's residue error at tt was 0.342 LSB on the extracted
       core against 0.068 LSB on its schematic, the gain error with nominal
       devices +0.87%, and the code error 1 LSB at four corners.
       Couplings from summing-side nets to the Cs and Cf plates matched
       their twins to 0.02 fF, which does not cancel a coupling to a
       differential pair of nets.
     - serious
     - Each in-loop switch has an always-off dummy of its size from the
       same top plate to the other summing node, so each top plate couples
       to both summing nodes equally; the summing-side switches stand in
       a row of their own with a bus that holds only the top plates, the
       summing nodes and vcm behind grounded shields; the two stages'
       reference selections stand on the far sides of the array, and a
       row of grounded dummy capacitors keeps stage 1's top plates from
       stage 2's plates (``doc/failures/core_summing_couplings.rst``).
       The output wiring came down from 120.8 to 99.7 fF a side, short of
       the aim of 50 fF (``doc/attempts/core_output_wiring.rst``).
     - The project row ``residue_margin`` (at most 0.2 LSB at every
       corner, extracted core), ``code_error``, the convert bench's gain
       error from its fitted stage transfers, and the coupling table of
       ``make couplings`` in ``doc/records.md``. The couplings record
       (2026-12-24, tt) gives 0.115 LSB on the extracted core and
       0.044 LSB with every coupling that touches a summing-side net moved
       to ground (before the 5/2 loads of R20). In the clean-clone CI run
       of commit f238025 (2026-12-24, with those loads) the residue error
       was at most 0.157 LSB (ff_hot, 0.108 at tt), the code error 0 at
       every corner, the gain error of the convert bench's fitted model
       -0.012 to +0.054%, and stage 1's phase margin on the extracted core
       at least 68.1 degrees.
   * - R20
     - A sample after an over-range one carried memory: the over-range
       record missed by 3 LSB at ss_cold on a far-end level, and a
       mid-scale level after ±0.65 V or ±0.7 V converted up to 2 LSB off
       at ff_hot in the 0.5 MS/s mode.
     - serious
     - The amplifiers' bias is 1.5 times larger and a gap reset shorts
       the Miller nodes, so a full-scale or clipped residue no longer
       carries into the next phase
       (``doc/failures/amplifier_settling_memory.rst``); the couplings of
       R19 that carried the previous sample are gone. The first-stage
       loads are 5/2 instead of 2.5/1, for the gain that the slow mode
       lacked at ff_hot, with nulling devices of 4.5/0.35 for the phase
       margin (commit 2f4d50e, after three recorded attempts in
       ``doc/attempts/overrange_follower_ff_hot.rst``).
     - ``make overrange`` at tt, ss_cold and ff_hot in both modes,
       extracted core (2026-12-24, commit 2f4d50e): every follower exact
       at tt and ss_cold in both modes and at ff_hot at 4 MS/s, and within
       1 LSB at ff_hot at 0.5 MS/s (2 LSB before the loads changed, 3 LSB
       at ss_cold before the bias rose). The row ``overrange_follower`` is
       off ``signoff/pending``
       (``doc/failures/overrange_follower_ff_hot.rst``).
   * - R21
     - The mismatch record could not tell linearity from offset and gain:
       integer codes at code centres cannot show a residual under half an
       LSB.
     - minor
     - ``make mismatch`` gives each seed's INL and DNL once its own offset
       and gain are removed, from the model fitted to that seed's own
       transistor run, on a ramp of 16 points a code.
     - ``make mismatch`` in ``doc/records.md`` (2026-12-24, tt, extracted
       core): over the nominal devices and five seeds, INL at most
       0.15 LSB and DNL at most 0.19 LSB once each seed's offset (-3.88 to
       +1.65 LSB) and gain error (+0.015 to +0.041%) are removed, resolved
       to 0.055 and 0.031 LSB.
   * - R25
     - The SNDR row was met by a model that did not reproduce the
       transistors' distortion: a near-Nyquist tone on transistors gave
       44.8 to 45.5 dB SINAD at ss_cold with 44 to 62% of the error power
       in the third harmonic, while the model gave 48.5 to 49.6 dB on the
       same instants.
     - serious
     - The cause was amplifier 1's slewing and slow settling after a
       full-scale residue of the other sign, mended by the larger bias and
       the Miller-node gap reset of R20. The model's stages gained a carry
       term, the share of the shared amplifier's previous output that a
       residue keeps, fitted at each corner from the model bench's
       whole-pipeline run.
     - ``make tone``: a 64-point tone at 31/64 of fs through the whole
       converter on transistors with the extracted core at every corner in
       both modes, against the model on the same instants (2026-12-24,
       commit 2f4d50e, with the 5/2 first-stage loads of R20): 47.67 dB at
       ff_hot in the 0.5 MS/s mode and 48.14 to 50.59 dB elsewhere, with
       the model within 0.98 dB of the transistors at every corner and
       mode, so the 47.5 dB aim is met everywhere (before the loads
       changed, 47.05 dB at ff_hot in the slow mode; three attempts in
       ``doc/attempts/tone_ff_hot_slow.rst``). In CI the model's sndr
       row gives 48.88 to 49.81 dB (clean-clone run of f238025).
   * - R26
     - Comparators strobing together pull the ladder's taps, moving every
       threshold toward zero, the flash's most; the model's one common
       offset omits this.
     - minor
     - Datasheet and README say the converter's DNL and SNDR can be worse
       than the model's.
     - None.
