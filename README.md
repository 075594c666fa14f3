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

Every figure below comes from the schematic netlists (no layout is drawn yet),
simulated in ngspice by `signoff sim signoff/teapipe.toml BENCH --corner C`
on 2026-12-22, one run a bench, corner and mode. The 4 MS/s mode is
`slow` = 0. The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 125 C),
ss_cold (1.7 V, -40 C) and ff_cold (1.9 V, -40 C), with the passives
moved as the PDK pairs them.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Code error, 32 levels at 4 MS/s (convert) | ≤ 1 LSB | 0 | 0 | 0 | 0 |
| Code error, 32 levels at 0.5 MS/s (convert_slow) | ≤ 1 LSB | 0 | | | |
| Stage 1 residue error, input-referred (residue) | ≤ 0.5 LSB | 0.118 | 0.150 | 0.103 | 0.099 |
| Worst differential phase margin, 4 MS/s (stability) | ≥ 60° | 67.5 (stage 1) | 65.8 (stage 1) | 91.6 (stage 1) | 73.4 (stage 1) |
| Worst differential phase margin, 0.5 MS/s (stability) | ≥ 60° | 77.3 (stage 1) | 75.0 (stage 1) | 99.2 (stage 1) | 82.9 (stage 1) |
| Common-mode phase margin, 4 MS/s (stability) | ≥ 60° | 98.3 | 96.2 | 107.3 | 101.2 |
| Common-mode phase margin, 0.5 MS/s (stability) | ≥ 60° | 103.2 | 100.0 | 121.2 | 108.6 |
| Bias settling after the supply ramp, 4 MS/s (startup) | ≤ 20 µs | 0 | 0 | 0.016 | 0 |
| Bias settling after the supply ramp, 0.5 MS/s (startup) | ≤ 20 µs | 1.07 | 0.98 | 1.87 | 1.03 |
| Comparator offset, 3σ of 50 mismatch samples (offset) | ≤ 30 mV | 20.8 | | | |
| Power at 4 MS/s (convert) | ≤ 1500 µW | 383 | 403 | 254 | 393 |
| Power at 0.5 MS/s (convert_slow) | ≤ 200 µW | 52.0 | | | |
| Largest switch Ron times 200 fF over 0.5 to 1.3 V (tgate) | ≤ 10 ns | 0.41 | 0.58 | 0.82 | 0.28 |
| Non-overlap gap, shorter and longer (phases) | 3 to 12 ns | 7.00, 7.01 | 10.52, 10.59 | 10.24, 10.39 | 5.06, 5.10 |
| Lead of the advanced phases (phases) | 1.5 to 6 ns | 2.69, 2.70 | 3.27, 3.31 | 3.92, 3.98 | 1.84, 1.84 |
| Gap-reset pulse width (phases) | ≥ 2 ns | 3.46 | 5.29 | 5.07 | 2.61 |

A start-up time of 0 means that the bias was within 2% of its final current
before the supply ramp ended. The 0.5 MS/s code error, the offset and the
power at 0.5 MS/s are held at tt alone. The power at 4 MS/s is specified at
tt, and the other corners are shown for information. The smallest voltage
across the tail of the amplifier input pair is 280 mV, at ss_cold in the
4 MS/s mode, where at least 200 mV is needed.

The rows of the real-number model (SNDR, DNL, model agreement), the capacitor
matching of the drawn core and the logic's bench and flow have no figure yet.
They are listed in `signoff/pending`.

One convert run at tt takes 12.9 CPU-minutes (user time of the tt convert run in
the table, schematic, with the correction logic in Icarus), and the tt
convert_slow run takes 15.0 CPU-minutes.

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
| core, pair | One shared amplifier with its gap-reset switches and two stages |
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

You need ngspice 45 with XSPICE, Icarus Verilog 13, Python 3 and the SKY130
PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command
installed on the build machine, which runs every bench at the specification's
corners and holds each figure to its limit.

| Command | What it does |
|---|---|
| `make` | converts the 32 DC levels at typical and prints each level, its code and its error |
| `make test` | builds the logic for the co-simulation, runs the project's own tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `signoff sim signoff/teapipe.toml BENCH --corner tt` | runs one bench at one corner while designing |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list in
`signoff/pending`, which names each unmet row and each part not built yet.

## Documents

- `doc/design_review.rst` holds the design review of the plan, with each
  failing case and the check that covers it.
- `doc/failures/` holds a short note on each design failure met so far, with
  its cause and fix.
