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

The datasheet (`doc/datasheet.md`) gives every row of the specification at
every corner, with the run that made each figure and whether it comes from
the schematic, the extracted core or the model. It also covers the ports,
timing, latency and the recorded runs outside CI.

In the clean-clone `.ci/run` of commit 3cb258b (2026-12-23, empty HOME,
pinned to 2 cores with `taskset` as on a 2-core CI machine), both
configurations signed off (`SIGNOFF PASS`): every row of the specification
was met at every corner. `signoff/pending` holds one row, the over-range
follower of the recorded over-range run (design review R8), which that record
misses at ss_cold. Its figures equal those of the run of commit 54317b6 that the
datasheet gives (signoff's table of every row at every corner, and every line
that the convert and model benches printed at each corner, compared equal).
In brief, at tt: code error 1 LSB over 32 levels on transistors with the
extracted core, SNDR 48.7 dB and largest DNL 0.29 LSB from the model, model
against transistors within 1 LSB, and 392 µW at 4 MS/s and 53 µW at 0.5 MS/s
on transistors with the extracted core.
The four planted faults were caught. The run took 142.5 CPU-minutes (user
plus system time) and 79 minutes on the 2 cores, within the project's budget
of 180 CPU-minutes. The specification's aim of 30 minutes for CI is not met
(see the design review's case R3).

## Layout

![Core layout](doc/core_layout.png)

The core (amplifier 1 with its gap-reset switches and CMFB, and the switches,
capacitors and reference selection of stages 1 and 2) is drawn by
`layout/core.tcl` in Magic and covers 18990 um^2 (96.71 um by 196.36 um, the
bounding box of the GDS that the clean-clone run of commit 3cb258b built). Each stage's Cs and Cf
units stand in a common-centroid array with a ring of dummies, the input pair
is interdigitated (ABBA), and the loads, the second stage and every bus are
mirrored about the differential axis. `make layout` builds
`build/layout/core.gds`, and `make layout-png` redraws the picture.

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
| `make test` | builds the logic for the co-simulation and the core's layout, runs the project's own tests, runs `signoff run` on each configuration in `signoff/` (four simulations at a time, or one a core on a machine with fewer than four, `JOBS=N` to change it), and prints `signoff/pending` |
| `make layout` | builds the core's GDS from its Magic script |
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
  specification's ranges, the over-range recovery and the whole converter
  with mismatch.
- `doc/design_review.rst` holds the design review of the plan, with each
  failing case and the check that covers it.
- `doc/failures/` holds a short note on each design failure met so far, with
  its cause and fix.
