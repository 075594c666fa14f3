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
                              correction logic (rtl/teapipe_correct.sv)
                                                 |
                                              d[7:0]
```

## Results

The figures below come from the clean-clone `.ci/run` of commit 208768f on
2026-12-23, which runs `signoff run` on every configuration in `signoff/`. The
4 MS/s mode is `slow` = 0. The corners are tt (1.8 V, 27 C), ss_hot
(1.7 V, 125 C), ss_cold (1.7 V, -40 C), ff_cold (1.9 V, -40 C) and ff_hot
(1.9 V, 125 C), with the passives moved as the PDK pairs them.

Amplifier 1 with stages 1 and 2 (the core) is simulated from its drawn
layout, extracted by Magic with wiring capacitance and no wire resistance.
Every other block is simulated from its schematic netlist. The Netlist column
says which figures see the extracted core. The common-mode loops of amplifier
1 are measured on a schematic copy with the wire loads that were estimated
before the core was drawn, because the drawn core has no port on those
loops.

| Row | Limit | Netlist | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Code error, 32 levels at 4 MS/s (convert) | ≤ 1 LSB | extracted core | 1 | 1 | 0 | 1 | 1 |
| Code error, 32 levels at 0.5 MS/s (convert_slow) | ≤ 1 LSB | extracted core | 1 | | | | |
| Stage 1 residue error, input-referred (residue) | ≤ 0.5 LSB | extracted core | 0.342 | 0.262 | 0.291 | 0.313 | 0.328 |
| Worst differential phase margin, 4 MS/s (stability) | ≥ 60° | extracted core (stages 1, 2), schematic (3 to 6) | 67.6 (stage 1) | 68.3 (stage 1) | 76.2 (stage 1) | 70.3 (stage 1) | 65.8 (stage 1) |
| Worst differential phase margin, 0.5 MS/s (stability) | ≥ 60° | extracted core (stages 1, 2), schematic (3 to 6) | 74.4 (stage 1) | 73.9 (stage 1) | 79.6 (stage 1) | 79.2 (stage 1) | 75.8 (stage 1) |
| Common-mode phase margin, 4 MS/s (stability) | ≥ 60° | schematic, with estimated wire loads | 100.8 | 98.9 | 105.1 | 103.6 | 101.5 |
| Common-mode phase margin, 0.5 MS/s (stability) | ≥ 60° | schematic, with estimated wire loads | 106.9 | 102.1 | 119.9 | 117.9 | 105.7 |
| Bias settling after the supply ramp, 4 MS/s (startup) | ≤ 20 µs | schematic | 0 | 0 | 0.0157 | 0 | 0 |
| Bias settling after the supply ramp, 0.5 MS/s (startup) | ≤ 20 µs | schematic | 1.07 | 0.984 | 1.87 | 1.03 | 0.629 |
| Comparator offset, 3σ of 50 mismatch samples (offset) | ≤ 30 mV | schematic | 20.8 | | | | |
| Power at 4 MS/s (convert) | ≤ 1500 µW | extracted core | 392 | 396 | 275 | 417 | 666 |
| Power at 0.5 MS/s (convert_slow) | ≤ 200 µW | extracted core | 53.4 | | | | |
| Largest switch Ron times 200 fF over 0.5 to 1.3 V (tgate) | ≤ 10 ns | schematic | 0.41 | 0.58 | 0.82 | 0.28 | 0.33 |
| Non-overlap gap, shorter and longer (phases) | 3 to 12 ns | schematic | 7.00, 7.01 | 10.52, 10.59 | 10.24, 10.39 | 5.06, 5.10 | 5.49, 5.56 |
| Lead of the advanced phases (phases) | 1.5 to 6 ns | schematic | 2.69, 2.70 | 3.27, 3.31 | 3.92, 3.98 | 1.84, 1.84 | 2.05, 2.09 |
| Gap-reset pulse width (phases) | ≥ 2 ns | schematic | 3.46 | 5.29 | 5.07 | 2.61 | 2.66 |
| Amplifier 2 alone, phase margin, 4 MS/s (pair_loop) | ≥ 60° | schematic | 81.2 | 75.9 | 103.0 | 92.2 | 74.3 |
| Amplifier 2 alone, phase margin, 0.5 MS/s (pair_loop) | ≥ 60° | schematic | 92.7 | 81.9 | 112.2 | 115.8 | 81.4 |

A start-up time of 0 means that the bias was within 2% of its final current
before the supply ramp ended. The 0.5 MS/s code error, the offset and the
power at 0.5 MS/s are held at tt alone. The power at 4 MS/s is specified at
tt, and the other corners are shown for information. The smallest voltage
across the tail of the amplifier input pair is 275 mV, at ss_cold in the
4 MS/s mode, where at least 200 mV is needed.

The drawn core costs residue accuracy. At tt the residue error is
0.068 LSB with the core's schematic and 0.342 LSB with its extracted layout
(residue bench, 2026-12-23), and the error follows the residue's sign and,
more weakly, the previous sample's. The ratio of stage 1's capacitors is
within 0.04% on the layout. Moving chosen couplings of the extracted core to
ground shows that couplings among the summing-side nets (the summing nodes
and both stages' top plates) cause most of the difference, which
`doc/failures/core_summing_couplings.rst` records. Both figures are within
the specification's 0.5 LSB, and the code error is at most 1 LSB at every
corner, but the item stays on the pending list until the layout is mended.

The core's own configuration (`signoff/core.toml`) holds its DRC, its LVS
and two project rows on the extracted core alone:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Amplifier 1 stage 1 phase margin, 4 MS/s (core_loop) | ≥ 60° | 67.3 | 68.1 | 75.9 | 70.0 | 65.6 |
| Amplifier 1 stage 1 phase margin, 0.5 MS/s (core_loop) | ≥ 60° | 74.2 | 73.7 | 79.4 | 79.0 | 75.6 |
| Amplifier 1 stage 1 loop gain at 1 kHz, 4 MS/s (core_loop) | ≥ 42 dB | 57.6 | 56.4 | 57.9 | 57.7 | 50.6 |
| Amplifier 1 stage 1 loop gain at 1 kHz, 0.5 MS/s (core_loop) | ≥ 42 dB | 53.8 | 52.3 | 53.5 | 54.1 | 44.5 |

Capacitor matching of the drawn core, a stretch row: the standard deviation
of stage 1's Cs/Cf ratio over 30 mismatch samples at tt is 0.033% (cap_match
bench, extracted core). On the nominal layout the ratio is off by -0.037% in
stage 1 and +0.039% in stage 2.

The rows of the real-number model (SNDR, DNL, model agreement) and the
logic's bench and flow have no figure yet. They are listed in
`signoff/pending`.

A clean-clone `.ci/run` took 131.9 CPU-minutes (user plus system time) and
33.5 minutes on 8 cores. The recorded runs outside CI (crossings,
over-range, whole-converter mismatch) are in `doc/records.md`.

## Layout

![Core layout](doc/core_layout.png)

The core (amplifier 1 with its gap-reset switches and CMFB, and the switches,
capacitors and reference selection of stages 1 and 2) is drawn by
`layout/core.tcl` in Magic and covers 18990 um^2. Each stage's Cs and Cf
units stand in a common-centroid array with a ring of dummies, the input pair
is interdigitated (ABBA), and the loads, the second stage and every bus are
mirrored about the differential axis. `make layout` builds
`build/layout/core.gds`, and `make layout-png` redraws the picture.

## Circuits

Each block is a hand-written SPICE subcircuit under `netlist/`, with the
reason for every size beside its device.

| Block | Topology |
|---|---|
| ota | Fully differential two-stage Miller amplifier: low-Vt NMOS input pair, low-Vt PMOS common-source second stage, triode PMOS nulling device biased to track 1/gm of the second stage, first-stage common mode held by its own loop, switched-capacitor output CMFB with two capacitor sets refreshed on alternate phases, and a gap-reset switch across the first-stage outputs |
| comparator | Dual-input-pair StrongARM latch with split tails and a strobe delayed by about 0.7 ns, followed by a NAND SR latch |
| tgate | Transmission gate of low-Vt devices, 2/0.35 NMOS and 4/0.35 PMOS |
| bias | Constant-gm (beta-multiplier) reference with a `res_high_po` source resistor whose segments the `slow` pin unshorts, and a start-up branch |
| phases | NAND-latch non-overlapping phase generator with RC delays, advanced phases, a gap-reset pulse and tapered drivers |
| mdac, mdac_a | 1.5-bit MDAC with bottom-plate sampling, Cs = Cf (100 fF, and 200 fF in stage 1) |
| dacsel | Reference selection of the MDAC bottom plates from the comparator decisions |
| ladder | Eight `res_high_po` segments from vrefp to vrefn, taps decoupled with MIM capacitors |
| core, pair | One shared amplifier with its gap-reset switches and two stages; the core's summing nodes leave it on both sides (`sump`, `sumn` and `ampp`, `ampn`) and the converter joins them by name |
| flash | Three comparators on the stage 6 residue |
| pipeline | The analog top: bias, phases, ladder, core, two pairs, 12 stage comparators and the flash |

The correction logic (`rtl/teapipe_correct.sv`) aligns the 15 comparator bits
and adds them into the code. In the transistor benches it runs in Icarus
through ngspice's `d_cosim`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential analog input, 0.9 V ± 0.3 V a side |
| vrefp, vrefn, vcm | input | 1.2 V, 0.6 V and 0.9 V from the system |
| clk | input | sampling clock, 4 MHz or 0.5 MHz, 50% duty |
| slow | input | 0 selects 4 MS/s, 1 selects 0.5 MS/s |
| d[7:0] | output | offset-binary code, registered on clk rising |
| vdd, vss | supply | 1.7 V to 1.9 V, ground |

You must change `slow` and the clock rate only while the logic is held in
reset. The reset, the valid flag and the synchroniser on `slow` belong to the
control logic, which is not built yet.

## Running

You need ngspice 45 with XSPICE, Icarus Verilog 13, Magic, Netgen, KLayout,
Python 3 and the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command
installed on the build machine, which runs every bench at the specification's
corners and holds each figure to its limit.

| Command | What it does |
|---|---|
| `make` | converts the 32 DC levels at typical and prints each level, its code and its error |
| `make test` | builds the logic for the co-simulation and the core's layout, runs the project's own tests, runs `signoff run` on each configuration in `signoff/` (four simulations at a time, `JOBS=N` to change it), and prints `signoff/pending` |
| `make layout` | builds the core's GDS from its Magic script |
| `make crossings`, `make overrange`, `make mismatch` | run the recorded benches outside CI and rewrite their tables in `doc/records.md` |
| `signoff sim signoff/teapipe.toml BENCH --corner tt` | runs one bench at one corner while designing |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list in
`signoff/pending`, which names each unmet row and each part not built yet.

## Documents

- `doc/records.md` holds the recorded runs outside CI: the crossings of the
  specification's ranges, the over-range recovery and the whole converter
  with mismatch.
- `doc/design_review.rst` holds the design review of the plan, with each
  failing case and the check that covers it.
- `doc/failures/` holds a short note on each design failure met so far, with
  its cause and fix.
