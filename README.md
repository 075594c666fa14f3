# teapipe

teapipe is an 8-bit pipelined ADC IP for SKY130 at 1.8 V, made as the shared
monitoring converter of sensor-hub chips. Six 1.5-bit switched-capacitor MDAC
stages and a 2-bit flash resolve a 1.2 V peak-to-peak differential input, and
digital error correction adds their decisions into the code. Consecutive
stages share one amplifier on alternate phases, so the six stages need three
amplifiers. The `slow` pin selects 4 MS/s or 0.5 MS/s, and in the slow mode
every bias current is divided by 8.

```
            vrefp vrefn vcm                                   clk   slow
                 |                                              |     |
              ladder --- taps t2..t6 to every comparator     phases  bias
                                                                |     |
 vinp/vinn -> [ stage 1 | stage 2 ] -> [ stage 3 | stage 4 ] -> [ stage 5 | stage 6 ] -> flash
              amplifier 1 (core)      amplifier 2 (pair)      amplifier 3 (pair)
                 |         |              |         |             |         |        |
               2 comp.   2 comp.        2 comp.   2 comp.       2 comp.   2 comp.  3 comp.
                 \_________\______________\_________\_____________\_________\________/
                                          15 decision bits
                                                 |
             rst_n, slow --> correction and control logic (rtl/)
                                                 |
                                           d[7:0], valid
```

## Results

Each row of the specification, with its worst figure over the five corners
(and both modes where the row holds both), from the clean-clone `.ci/run`
of commit 8f91244 (2026-12-24, empty HOME, 8 cores), which ended
`SIGNOFF PASS` for both configurations. The clean-clone run of 6792f72, with
the pair's and the comparator's own configurations added, gave the same
figures and ended `SIGNOFF PASS` for all four. "Extracted core" means transistors
with amplifier 1 and stages 1 and 2 simulated from the drawn layout
(wiring capacitance, no wire resistance) and every other block from its
schematic; "model" means the real-number model with parameters fitted to
transistor runs at the same corner. The datasheet (`doc/datasheet.md`) gives
every corner, the ports, timing and the records outside CI.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| code_error: code error, 32 DC levels, 4 MS/s | ≤ 1 LSB | 0 | every corner | transistors, extracted core |
| code_error_slow: code error, 32 DC levels, 0.5 MS/s | ≤ 1 LSB | 0 | tt (the row's corner) | transistors, extracted core |
| residue_error: stage 1 residue error | ≤ 0.5 LSB | 0.157 | ff_hot | transistors, extracted core |
| pm_stage1: amplifier 1, stage 1 loop | ≥ 60° | 68.2° | ff_hot, 4 MS/s | extracted core |
| pm_stage2: amplifier 1, stage 2 loop | ≥ 60° | 74.2° | ff_hot, 4 MS/s | extracted core |
| pm_stage3: amplifier 2, stage 3 loop | ≥ 60° | 78.7° | ff_cold, 0.5 MS/s | schematic with estimated wire loads |
| pm_stage4: amplifier 2, stage 4 loop | ≥ 60° | 78.7° | ff_cold, 0.5 MS/s | schematic with estimated wire loads |
| pm_stage5: amplifier 3, stage 5 loop | ≥ 60° | 78.4° | ff_hot, 4 MS/s | schematic with estimated wire loads |
| pm_stage6: amplifier 3, stage 6 loop | ≥ 60° | 64.2° | ss_cold, 0.5 MS/s | schematic with estimated wire loads |
| pm_cm: common-mode loops | ≥ 60° | 89.1° | ff_hot, 4 MS/s | schematic with estimated wire loads |
| startup: bias settling after the supply ramp | ≤ 20 µs | 2.86 µs | ss_cold, 0.5 MS/s | schematic |
| comparator_offset: 3σ of 50 mismatch samples | ±30 mV | -18.3 to +20.8 mV | tt | schematic |
| power_fast: power at 4 MS/s | ≤ 1500 µW | 545.3 µW | tt (the row's corner) | transistors, extracted core |
| power_slow: power at 0.5 MS/s | ≤ 200 µW | 72.4 µW | tt (the row's corner) | transistors, extracted core |
| sndr: SNDR near Nyquist, with noise | ≥ 46 dB | 48.88 dB | tt | model |
| dnl: largest DNL (stretch) | ≤ 0.5 LSB | 0.283 LSB | tt | model |
| model_match: model against transistors, 32 levels | ≤ 1 LSB | 0 | every corner | model and extracted core |
| cap_matching: stage 1 Cs/Cf, σ of 30 samples (stretch) | no bound | 0.038% | tt | extracted core |
| logic_failures: logic against the model's codes | 0 | 0 | logic bench | Icarus |
| logic_unknown: outputs unknown after reset | 0 | 0 | logic bench | Icarus |
| flow_violations: route and antenna violations | 0 | 0 | flow | OpenROAD flow |
| setup_slack_slow | ≥ 0 ns | 74.09 ns | kit's slow Liberty corner | OpenROAD flow |
| setup_slack_fast | ≥ 0 ns | 74.62 ns | kit's fast Liberty corner | OpenROAD flow |
| hold_slack_slow | ≥ 0 ns | 0.267 ns | kit's slow Liberty corner | OpenROAD flow |
| hold_slack_fast | ≥ 0 ns | 0.160 ns | kit's fast Liberty corner | OpenROAD flow |

The sndr and dnl rows come from the model, which places each comparator
threshold at its nominal value on the ladder plus one common offset,
measured with a single comparator on the ladder. In the converter the
comparators that strobe together pull the ladder's taps and move every
threshold toward zero, the flash's outer thresholds most, which the model
leaves out, so the converter's DNL and SNDR can be worse than these figures.

The project's own rows hold the margins beyond the specification: stage 1's
residue error at most 0.2 LSB (worst 0.157 LSB at ff_hot), amplifier 1's
stage 1 phase margin on the extracted core alone at least 60° (worst 68.1°
at ff_hot) and its loop gain at least 42 dB (worst 48.1 dB at ff_hot in the
0.5 MS/s mode), and the phases, the switches and amplifier 2's own loop.

Outside CI, on the extracted core with the current amplifier (commit
2f4d50e, 2026-12-24): the transistor tone record (`make tone`, no noise)
gives 47.67 to 50.59 dB SINAD near Nyquist at every corner in both modes,
against the design review's aim of 47.5 dB, with the model within 0.98 dB of
it on the same instants; the over-range record (`make overrange`) converts
every level after a ±0.65 V or ±0.7 V level within 1 LSB at tt, ss_cold and
ff_hot in both modes (design review R8 and R20).
The four planted faults were caught.

`signoff/pending` holds one line: CI's wall time. The clean-clone run of
commit 0c5f4d1 (2026-12-25, 8 cores, one simulation a core) ended `SIGNOFF
PASS` for all four configurations in 36.6 minutes, against the
specification's aim of 30 minutes, and 179.5 CPU-minutes (user plus system
time), within the project's budget of 180. The same code in commit 51361e5
(2026-12-24), the first that ran the stability bench one stage
configuration at a time, took 32.6 minutes and 161.3 CPU-minutes, so runs of
one commit scatter by at least that much. The clean-clone run of commit
0d00012 (2026-12-25), the same code with documents only on top, took 56.7
minutes and 256.1 CPU-minutes on a later session's machine, over that
budget. In the first two runs the converter's rows took 20 to 23
minutes, bounded by the convert bench at ff_cold (18.9 and 21.6 minutes),
and its three faults 11 to 13, bounded by the bias fault's
model bench at ff_cold (8.4 and 8.3). The runs before, four
simulations at a time, took 64.5 to 69.0 minutes and 178.7 to 188.4
CPU-minutes (design review R3 and R22).

## Layout

![Core layout](doc/core_layout.png)

The core (amplifier 1 with its gap-reset switches and CMFB, and the switches,
capacitors and reference selection of stages 1 and 2) is drawn by
`layout/amplifier_cell.tcl` in Magic and covers 21815 um^2 (93.08 um by 234.37 um, the
bounding box of the GDS that the clean-clone run of commit 8f91244 built).
Each stage's Cs and Cf units stand in a common-centroid array with a ring of
dummies, the input pair is interdigitated (ABBA), and the loads, the second
stage and every bus are mirrored about the differential axis. The
summing-side switches stand in a row of their own, each in-loop switch with
an always-off dummy to the other summing node.

![Pair layout](doc/pair_layout.png)

The same script draws the pair (amplifiers 2 and 3 with their two one-unit
stages) when the environment variable `CELL` is `pair`. The pair differs from
the core only in its odd stage, which has one capacitor row, one reference
selection and switches sized for 100 fF. It covers 19427 um^2 (90.68 um by
214.24 um, signoff's pair.area_um2 from `signoff run signoff/pair.toml` at
commit 788d3b2).

The comparator is drawn by `layout/comparator.tcl` and covers 738 um^2
(26.2 um by 28.2 um, signoff's comparator.area_um2 from `signoff run
signoff/comparator.toml` at commit 788d3b2), with its four input devices in
a common-centroid arrangement with dummies and its latch mirrored about the
axis between oa and ob.

![Comparator layout](doc/comparator_layout.png)

`make layout` builds `build/layout/core.gds`, `build/layout/pair.gds` and
`build/layout/comparator.gds`, and `make layout-png` redraws the pictures.
The pair and the comparator pass DRC, LVS and their own rows in their own
configurations, but the converter's benches still simulate both from their
schematics with estimated wire loads.

## Circuits

Each block is a hand-written SPICE subcircuit under `netlist/`, with the
reason for every size beside its device.

| Block | Topology |
|---|---|
| ota | Fully differential two-stage Miller amplifier: low-Vt NMOS input pair, low-Vt PMOS common-source second stage, triode PMOS nulling device biased to track 1/gm of the second stage, first-stage common mode held by its own loop, switched-capacitor output CMFB with two capacitor sets refreshed on alternate phases, and gap-reset switches across the first-stage outputs and across the Miller nodes |
| comparator | Dual-input-pair StrongARM latch with split tails and a strobe delayed by about 0.7 ns, followed by a NAND SR latch |
| tgate | Transmission gate of low-Vt devices, 2/0.35 NMOS and 4/0.35 PMOS |
| bias | Constant-gm (beta-multiplier) reference with a `res_high_po` source resistor whose segments the `slow` pin unshorts, and a start-up branch |
| phases | NAND-latch non-overlapping phase generator with RC delays, advanced phases, a gap-reset pulse and tapered drivers |
| mdac, mdac_a | 1.5-bit MDAC with bottom-plate sampling, Cs = Cf (100 fF, and 200 fF in stage 1), and an always-off dummy of each in-loop switch from each top plate to the other side's summing node |
| dacsel | Reference selection of the MDAC bottom plates from the comparator decisions |
| ladder | Eight `res_high_po` segments from vrefp to vrefn, taps decoupled with MIM capacitors |
| core, pair | One shared amplifier with its gap-reset switches and two stages; the core's summing nodes leave it on both sides (`sump`, `sumn` and `ampp`, `ampn`) and the converter joins them by name |
| flash | Three comparators on the stage 6 residue |
| pipeline | The analog top: bias, phases, ladder, core, two pairs, 12 stage comparators and the flash |

The correction logic (`rtl/teapipe_correct.sv`) aligns the 15 comparator bits
and adds them into the code, and `rtl/teapipe_logic.sv` adds the reset, the
registered output, a two-stage synchroniser on `slow` and the valid flag. In
the transistor benches the logic runs in Icarus through ngspice's `d_cosim`.
`flow/run.py` takes it through the stock OpenROAD flow for sky130hd.

The real-number model (`model/teapipe_model.sv`) computes each stage's
residue from its capacitor ratio, gain, reference, offset, compression and
carry (the share of its amplifier's previous output that it keeps), each
comparator's trip point with its offset, stage 1's tracking delay and a
thermal noise estimate from `.noise`. The model bench
(`benches/model/model_bench.py`) fits these to transistor runs at each
corner and then runs the model with the logic in Icarus.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential analog input, 0.9 V ± 0.3 V a side |
| vrefp, vrefn, vcm | input | 1.2 V, 0.6 V and 0.9 V from the system |
| clk | input | sampling clock, 4 MHz or 0.5 MHz, 50% duty |
| slow | input | 0 selects 4 MS/s, 1 selects 0.5 MS/s |
| rst_n | input | asynchronous reset of the logic, active low |
| d[7:0] | output | offset-binary code, registered on clk rising |
| valid | output | high once d holds a code converted after the analog part has settled |
| vdd, vss | supply | 1.7 V to 1.9 V, ground |

You must change `slow` and the clock rate only while `rst_n` is low.

## Running

You need ngspice 45 with XSPICE, Icarus Verilog 13, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 and
the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command
installed on the build machine, which runs every bench at the specification's
corners and holds each figure to its limit.

| Command | What it does |
|---|---|
| `make` | converts the 32 DC levels at typical and prints each level, its code and its error |
| `make test` | builds the logic for the co-simulation and the layouts of the core, the pair and the comparator, runs the project's own tests, runs `signoff run` on each configuration in `signoff/` (one simulation a core, up to eight at a time, `JOBS=N` to change it), and prints `signoff/pending` |
| `make layout` | builds the GDS of the core and the pair from their shared Magic script, and the comparator's from its own |
| `make model` | runs the model bench at typical: block characterisation, SNDR and DNL |
| `make logic` | runs the logic's self-checking testbench and reset test |
| `make flow` | takes the logic through the OpenROAD flow and prints its slacks and violations |
| `make valid-record` | runs the converter on transistors long enough for valid to rise |
| `make plots` | redraws the datasheet's plots, with matplotlib in its own environment under `build/` |
| `make crossings`, `make overrange`, `make mismatch`, `make tone`, `make couplings` | run the recorded benches outside CI and rewrite their sections of `doc/records.md` |
| `signoff sim signoff/teapipe.toml BENCH --corner tt` | runs one bench at one corner while designing |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list in
`signoff/pending`, which names each unmet row and each part not built yet.

## Documents

- `doc/datasheet.md` is the user guide, with the results of every row.
- `doc/records.md` holds the recorded runs outside CI: the crossings of the
  specification's ranges, the over-range recovery, the whole converter
  with mismatch, the transistor tone against the model, and the summing-side
  couplings of the drawn core.
- `doc/design_review.rst` holds the design review of the plan, with each
  failing case and the check that covers it.
- `doc/failures/` holds a short note on each design failure met so far, with
  its cause and fix, or its status where it is not yet mended.
- `doc/attempts/` holds the recorded attempts at a target still missed, with
  the best figure of each.
