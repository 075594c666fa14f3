# teapipe datasheet

teapipe is an 8-bit pipelined analog-to-digital converter for SKY130 at
1.8 V. It converts a differential input of 1.2 V peak to peak at 4 MS/s, or
at 0.5 MS/s with every bias current divided by 8, and it is meant as the
shared monitoring converter of a sensor-hub chip. Six 1.5-bit
switched-capacitor stages and a 2-bit flash resolve the input. Consecutive
stages share one amplifier on alternate clock phases, so the six stages need
three amplifiers. Digital correction adds the 15 decisions into the code,
which cannot wrap: an input beyond full scale clips to 0 or 255.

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

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.7 V to 1.9 V |
| Temperature | -40 °C to 125 °C |
| References | vrefp 1.2 V, vrefn 0.6 V, vcm 0.9 V, each from a source of 50 Ω or less |
| Input | each side 0.9 V ± 0.3 V from a source of 100 Ω or less |
| Full scale | -0.6 V to +0.6 V differential, 1 LSB = 4.6875 mV |
| Ideal transfer | code = floor((vinp - vinn + 0.6 V) / 1 LSB), clipped to 0 and 255 |

## Timing and latency

The input is sampled on the falling edge of clk. The code of that sample
appears on d at the fourth rising edge of clk that follows, 3.5 clock periods
after the sampling edge, in both modes.

The valid flag is low while rst_n is low. It rises on the 128th rising edge
of clk after rst_n is released in the 4 MS/s mode, and on the 131st in the
0.5 MS/s mode, where the two-stage synchroniser on slow takes the mode three
edges after reset and restarts the count. The 128 cycles cover the bias and
common-mode settling and the pipeline's latency.

You must change slow and the clock rate only while rst_n is low, and release
rst_n once both are stable. A change of slow while converting also clears
valid for 128 cycles, but codes already in the pipeline were converted with
the old bias.

The decision bits cross from the comparators to the logic inside the IP:
odd stages and the flash are captured on clk rising and even stages on clk
falling, half a period after each decision.

## Power

The analog part draws about 545 µW from the supply and the references at
4 MS/s and about 72 µW at 0.5 MS/s at tt (table below). The logic adds
15.4 µW at 4 MS/s by the flow's power report at its slow corner (20.5 µW at
its fast corner), from the routed netlist of the flow bench (`signoff sim`,
2026-12-23, commit 202446a).

## Results

The figures below come from the clean-clone `.ci/run` of commit 8f91244 on
2026-12-24 (8 cores, empty HOME), which runs `signoff run` on every
configuration in `signoff/` and ended `SIGNOFF PASS` for both.
The 4 MS/s mode is slow = 0. The corners are tt (1.8 V, 27 °C), ss_hot
(1.7 V, 125 °C), ss_cold (1.7 V, -40 °C), ff_cold (1.9 V, -40 °C) and ff_hot
(1.9 V, 125 °C), with the resistors and capacitors moved as the PDK pairs
them. Amplifier 1 with stages 1 and 2 (the core) is simulated from its drawn
layout, extracted with wiring capacitance and no wire resistance, wherever a
bench contains it. Every other block is simulated from its schematic. The
Source column says which, and names the model where a figure comes from it.

### Conversion

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Code error, 32 levels at 4 MS/s (convert) | ≤ 1 LSB | extracted core | 0 | 0 | 0 | 0 | 0 |
| Code error, 32 levels at 0.5 MS/s (convert_slow) | ≤ 1 LSB | extracted core | 0 | | | | |
| Model against transistors, 32 levels at 4 MS/s (convert) | ≤ 1 LSB | model and extracted core | 0 | 0 | 0 | 0 | 0 |
| SNDR at 511/1024 of fs (model) | ≥ 46 dB | model | 48.88 | 49.58 | 49.19 | 49.81 | 49.61 |
| Largest DNL, stretch row (model) | ≤ 0.5 LSB | model | 0.283 | 0.063 | 0.064 | 0.125 | 0.158 |
| Model against transistors, 16 tracked samples (model) | ≤ 0.5 LSB | model and extracted core | 0.042 | 0.024 | 0.073 | 0.070 | 0.041 |
| Stage 1 residue error, input-referred (residue) | ≤ 0.5 LSB | extracted core | 0.108 | 0.106 | 0.116 | 0.100 | 0.157 |
| Stage 1 residue margin, project row (residue) | ≤ 0.2 LSB | extracted core | 0.108 | 0.106 | 0.116 | 0.100 | 0.157 |
| Power at 4 MS/s (convert) | ≤ 1500 µW | extracted core | 545.3 | 546.9 | 370.3 | 580.6 | 902.3 |
| Power at 0.5 MS/s (convert_slow) | ≤ 200 µW | extracted core | 72.4 | | | | |

The 0.5 MS/s code error and power are held at tt alone, and the power at
4 MS/s is specified at tt, so the other corners are shown for information.

The convert bench also fits the model to its own transistor codes (nine
levels off the code centres) and places every code transition of that
fitted model on a ramp of 1/32 LSB a step, which resolves the gain error to
0.018%, the offset to 0.016 LSB and the INL to 0.055 LSB. With nominal
devices the converter's gain error and the linearity left after offset and
gain are:

| Figure (convert, fitted model) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Gain error (%) | +0.035 | +0.016 | +0.041 | +0.052 | -0.012 |
| Offset at 0 V (LSB) | +0.055 | +0.052 | +0.062 | +0.063 | +0.058 |
| INL after offset and gain (LSB) | 0.086 | 0.077 | 0.084 | 0.075 | 0.134 |
| DNL after offset and gain (LSB) | 0.094 | 0.062 | 0.062 | 0.094 | 0.188 |

Both DNL rows above, and the SNDR row, come from models that leave out the
comparators' pull on the ladder's taps (see Model), so the converter's DNL
and SNDR can be worse than these figures.

The model's parameters at each corner, as the model bench fitted them:

| Parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Stage 1 tracking delay at mid-scale (ns) | 0.77 | 1.29 | 1.73 | 0.44 | 0.56 |
| Stage 1 carry (mV/V) | +0.16 | +0.73 | +0.09 | -0.84 | -0.30 |
| Comparator offset on the ladder's taps (mV) | -18.9 | -14.9 | -19.4 | -23.8 | -17.8 |
| Stage 1 input-referred noise (µV rms) | 209 | 228 | 163 | 195 | 263 |
| Pair stage input-referred noise (µV rms) | 270 | 286 | 223 | 266 | 337 |

### Amplifiers, bias and phases

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Worst differential phase margin, 4 MS/s (stability) | ≥ 60° | extracted core (stages 1, 2), schematic (3 to 6) | 72.6 (stage 1) | 72.5 (stage 1) | 83.4 (stage 1) | 74.4 (stage 1) | 68.2 (stage 1) |
| Worst differential phase margin, 0.5 MS/s (stability) | ≥ 60° | extracted core (stages 1, 2), schematic (3 to 6) | 79.4 (stage 1) | 77.6 (stage 1) | 64.2 (stage 6) | 66.5 (stage 6) | 77.2 (stage 1) |
| Common-mode phase margin, 4 MS/s (stability) | ≥ 60° | schematic, with estimated wire loads | 91.3 | 89.2 | 98.9 | 92.3 | 89.1 |
| Common-mode phase margin, 0.5 MS/s (stability) | ≥ 60° | schematic, with estimated wire loads | 102.1 | 97.1 | 119.8 | 113.9 | 95.7 |
| Amplifier 2 alone, phase margin, 4 MS/s (pair_loop) | ≥ 60° | schematic | 87.6 | 81.7 | 110.2 | 96.6 | 79.1 |
| Amplifier 2 alone, phase margin, 0.5 MS/s (pair_loop) | ≥ 60° | schematic | 100.0 | 86.8 | 79.2 | 79.6 | 85.3 |
| Bias settling after the supply ramp, 4 MS/s (startup) | ≤ 20 µs | schematic | 0 | 0 | 0.023 | 0 | 0 |
| Bias settling after the supply ramp, 0.5 MS/s (startup) | ≤ 20 µs | schematic | 1.41 | 1.28 | 2.86 | 1.32 | 0.84 |
| Comparator offset, 3σ of 50 mismatch samples (offset) | ±30 mV | schematic | -18.3 to 20.8 | | | | |
| Largest switch Ron times 200 fF over 0.5 to 1.3 V (tgate) | ≤ 10 ns | schematic | 0.41 | 0.58 | 0.82 | 0.28 | 0.33 |
| Non-overlap gap, shorter and longer (phases) | 3 to 12 ns | schematic | 7.00, 7.01 | 10.52, 10.59 | 10.24, 10.39 | 5.06, 5.10 | 5.49, 5.56 |
| Lead of the advanced phases (phases) | 1.5 to 6 ns | schematic | 2.69, 2.70 | 3.27, 3.31 | 3.92, 3.98 | 1.84, 1.84 | 2.05, 2.09 |
| Gap-reset pulse width (phases) | ≥ 2 ns | schematic | 3.46 | 5.29 | 5.07 | 2.61 | 2.66 |

The nulling devices of 4.5/0.35 (commit 2f4d50e, which gave amplifier 1 its
margin back with the 5/2 first-stage loads) cost amplifiers 2 and 3 margin
in their lighter loops at 0.5 MS/s in the cold corners: stage 6 keeps 64.2°
at ss_cold and 66.5° at ff_cold, where it had 75.7° and 81.6° before, and
the common-mode loops lost 4 to 9° (stability bench in the CI run named
above; amplifiers 2 and 3 from their schematics with estimated wire loads).

A start-up time of 0 means that the bias was within 2% of its final current
before the supply ramp ended. The common-mode loops of amplifier 1 are
measured on a schematic copy with the wire loads that were estimated before
the core was drawn, because the drawn core has no port on those loops.

The core's own configuration (`signoff/core.toml`) holds its DRC, its LVS
and two rows on the extracted core alone:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Amplifier 1 stage 1 phase margin, 4 MS/s (core_loop) | ≥ 60° | 72.4 | 72.5 | 83.2 | 74.2 | 68.1 |
| Amplifier 1 stage 1 phase margin, 0.5 MS/s (core_loop) | ≥ 60° | 79.2 | 77.5 | 88.9 | 84.3 | 77.2 |
| Amplifier 1 stage 1 loop gain at 1 kHz, 4 MS/s (core_loop) | ≥ 42 dB | 59.3 | 58.5 | 59.4 | 59.1 | 52.8 |
| Amplifier 1 stage 1 loop gain at 1 kHz, 0.5 MS/s (core_loop) | ≥ 42 dB | 56.3 | 55.6 | 55.5 | 56.3 | 48.1 |

The capacitor matching of the drawn core, a stretch row, is 0.038% (standard
deviation of stage 1's Cs/Cf over 30 mismatch samples at tt, extracted core);
signoff notes that this bench's operating point converged only through
ngspice's transient fallback.

The pair and the comparator have configurations of their own
(`signoff/pair.toml`, `signoff/comparator.toml`), each with its DRC, its LVS
and rows on the extracted block alone. The converter's benches do not use
these extractions yet: they still simulate the pair and the comparator from
their schematics with estimated wire loads. The figures below come from
`signoff run signoff/pair.toml` and `signoff run signoff/comparator.toml` at
commits 788d3b2 and 3b9e461 (2026-12-24), both `SIGNOFF PASS`, on the extracted
layouts. The comparator's bench takes its references from the converter's
ladder.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Amplifier 2 stage 3 phase margin, 4 MS/s (pair_drawn_loop) | ≥ 60° | 76.7 | 76.4 | 86.3 | 78.7 | 72.9 |
| Amplifier 2 stage 3 phase margin, 0.5 MS/s (pair_drawn_loop) | ≥ 60° | 82.3 | 80.5 | 91.5 | 87.4 | 80.3 |
| Amplifier 2 stage 3 loop gain at 1 kHz, 4 MS/s (pair_drawn_loop) | ≥ 36 dB | 56.7 | 56.3 | 57.0 | 56.4 | 50.7 |
| Amplifier 2 stage 3 loop gain at 1 kHz, 0.5 MS/s (pair_drawn_loop) | ≥ 36 dB | 54.0 | 53.6 | 53.4 | 53.8 | 46.3 |
| Comparator decision, clock to bit at 5 mV overdrive (comparator_decision) | ≤ 4.5 ns | 2.83 | 3.99 | 3.55 | 2.08 | 2.40 |

The drawn comparator decides about 60% later than its schematic (1.71 ns at
tt and 2.51 ns at ss_hot on the schematic, `signoff sim
signoff/comparator.toml comparator_decision --schematic` at commit 3b9e461), because its wiring adds about 11.5 fF to
each latch output and delays the strobe, the latch and the SR latch. The
4.5 ns limit is the shortest lead plus the shortest gap of the phase rows,
and ss_hot leaves 0.51 ns of it.

### Logic

| Row | Limit | Figure |
|---|---|---|
| Mismatches against the model's expected codes (logic) | 0 | 0 |
| Output bits unknown after reset (logic) | 0 | 0 |
| Route and antenna violations (flow) | 0 | 0 |
| Setup slack, slow and fast corners, 5% derate (flow) | ≥ 0 ns | 74.09, 74.62 |
| Hold slack, slow and fast corners, 5% derate (flow) | ≥ 0 ns | 0.267, 0.160 |

Four planted faults are caught in CI: a slipped decimal point in the Miller
capacitors (caught by amplifier 2's own loop bench), crossed summing nodes of
stage 2 in the layout script (caught by the core's LVS), swapped enables of
the bias block's fast-mode short (caught by the model's SNDR) and stage 2
captured on the wrong clock edge (caught by the logic bench).

## Model

The real-number model (`model/teapipe_model.sv`) follows the stage
equation

    residue = g ((1 + Cs/Cf) v - (Cs/Cf) D Vref_k) + offset + c u^3 + k w

where u = 2v - D Vref is the ideal residue, g holds the finite loop gain
and the incomplete settling at the end of the amplify phase, and k is the
carry of an odd stage: the share of w, the residue that its shared
amplifier held at the end of the previous phase (the even stage's, of the
previous sample), that the stage keeps. An even stage's amplifier last held
that stage's own input, which g already holds, so its carry is zero. Stage 1 samples
v = vin - t(vin) dvin/dt, where the tracking delay t is a quadratic in the
input level. Each comparator trips at its threshold plus an offset and a
memory term that follows its last decision. The model places each
threshold, the flash's included, at its nominal value on the ladder plus
one common offset, measured with a single comparator on the ladder. In the
converter the comparators that strobe together pull the ladder's taps and
move every threshold toward zero, the flash's outer thresholds most, which
the model leaves out, so the converter's DNL and SNDR can be worse than the
model's figures. A differential residue
saturates at ±(vdd - 50 mV). Thermal noise is a seeded Gaussian value a sample at
each stage's input, whose size is an estimate from `.noise` of the sampling
network and the amplifier in each phase's configuration. It is an estimate,
because ngspice has no periodic noise analysis.

The model bench characterises the blocks at each corner and then runs the
model with the logic in Icarus:

| Parameter | Source |
|---|---|
| Cs/Cf of stages 1 and 2 | the extracted core's MIM devices and wiring between each top plate and its plates |
| Cs/Cf of stages 3 to 6 | the MDAC schematic |
| g, Vref_k, offset and c of each stage, and k of stages 1, 3 and 5 | a fit to every stage's residue in a whole-pipeline run of a full-scale tone at 7/16 of fs, with w read from the same run |
| Tracking delay of stage 1 | the same fit, over sixteen samples that visit sixteen evenly spaced phases |
| Comparator offset and memory | two slow ramps through the +Vref/4 threshold on the ladder's taps, at `reltol=1e-5` |
| Noise of each stage | `.noise` of the sampling network and of the amplifier, stage 1, stage 2 and a pair stage |

The SNDR comes from 1024 points of a tone at 511/1024 of fs and 0.599 V
peak, with the noise on. The DNL and INL come from code density on a ramp of
32 samples a code with the noise off. The convert bench fits each
stage's gain, reference and offset again (without the cubic term, which
nine points do not hold) to nine levels off the code centres that its own
transistor run converts before and after the 32-level sweep, takes the
comparator offset from the same ramps, and runs the noiseless model on the
32 levels.

| Plot | |
|---|---|
| ![Model spectrum](model_spectrum.png) | ![Model DNL and INL](model_linearity.png) |

Both plots come from `make plots` at tt (2026-12-24, commit ad4c6cc, the
circuit of the CI run named under Results): SNDR 48.88 dB, largest DNL
0.283 LSB and largest INL 0.339 LSB, where the circuit before the 5/2
first-stage loads gave 49.67 dB, 0.063 LSB and 0.101 LSB (commit d0d996e).
The larger INL at tt follows the model's stage fit at that corner; its
source was not traced.

Note that the model does not carry the wrong comparator decisions that the
whole-pipeline decks show at ngspice's default `reltol`, which are numerical
(see `failures/comparator_tone_decisions.rst`).

## Logic

| Figure | Value |
|---|---|
| Latency | code on d at the 4th rising edge after the sampling falling edge |
| Valid | rises on the 128th rising edge after reset (4 MS/s), the 131st (0.5 MS/s) |
| Die of the routed logic | 81 µm × 81 µm, sky130hd, 30% utilisation (flow bench, commit 202446a) |

The flow's slow corner is the kit's ss, 1.60 V, 100 °C Liberty and its fast
corner ff, 1.95 V, -40 °C. The clock is 250 ns, and the even stages' bits
are timed over the half period from clk rising to clk falling. The worst
setup path is the recovery of rst_n into the falling-edge registers. The slacks
and violations are in the Results section.

The logic testbench checks every code centre and both sides of every code
edge against the ideal transfer, over-range inputs, the latency, the valid
sequence after reset and after each change of slow made under reset, and
that no output is unknown after reset, in both modes.

## Valid flag on transistors

The recorded run `make valid-record` (tt, 2026-12-23, fixture of commit
4278c01, extracted core) converts the sweep's first eight levels after a
128-clock warm-up. Valid rose 129.51 clock periods after the start, which is
the 128th rising edge after reset, and every level read after it had valid
high:

| Level | Ideal code | Code |
|---|---|---|
| 0 | 0 | 0 |
| 1 | 8 | 7 |
| 2 | 16 | 15 |
| 3 | 25 | 24 |
| 4 | 33 | 32 |
| 5 | 41 | 40 |
| 6 | 49 | 48 |
| 7 | 58 | 57 |

## Records outside CI

`records.md` holds runs that take too long for CI, each with the commit and
date that made it. The tone and over-range records were made on the
current circuit and layout (commit 2f4d50e); the mismatch and couplings
records predate its 5/2 first-stage loads and 4.5/0.35 nulling devices and
were not run again, and the crossings record predates more (below). The
transistor runs simulate the extracted core.

- Tone (`make tone`, 2026-12-24, commit 2f4d50e): a coherent 64-point tone
  at 31/64 of fs, 0.595 V peak, through the whole converter on transistors
  without noise, SINAD from a sine fit of the codes, against the model on
  the same instants with the parameters that the model bench fitted at that
  corner and mode. The transistors gave 47.67 dB at ff_hot at 0.5 MS/s and
  48.14 to 50.59 dB at every other corner and mode, against an aim of
  47.5 dB (`attempts/tone_ff_hot_slow.rst`); the model was within 0.98 dB
  of the transistors everywhere, and the quantiser alone on the same
  instants gives 48.8 to 51.0 dB.
- Over-range (`make overrange`, 2026-12-24, commit 2f4d50e, tt, ss_cold and
  ff_hot in both modes): every ±0.65 V and ±0.7 V level clipped to 0 or
  255, and every following level converted exactly at tt and ss_cold in
  both modes and at ff_hot at 4 MS/s. At ff_hot at 0.5 MS/s four levels
  after ±0.7 V were off by 1 LSB, within the design review's limit
  (`failures/overrange_follower_ff_hot.rst`).
- Mismatch (`make mismatch`, 2026-12-24, commit 0f3dfaf, before the load
  change, tt, five seeds): code errors of 0
  to 4 LSB, offsets of -3.88 to +1.65 LSB and gain errors of +0.015 to
  +0.041% from each seed's fitted model; once each seed's offset and gain
  are removed, INL at most 0.15 LSB and DNL at most 0.19 LSB, resolved to
  0.055 and 0.031 LSB. With nominal devices the gain error is +0.029%.
- Couplings (`make couplings`, 2026-12-24, commit b234130, before the load
  change, tt): stage 1's residue error is
  0.115 LSB on the extracted core and 0.044 LSB with every coupling that
  touches a summing-side net moved to ground; the table classes each
  coupling and lists the imbalances that remain.
- Crossings (`make crossings`, 2026-12-22 to 2026-12-23, commit a1d52ad):
  every row was met at the four crossings of the ranges, with the worst
  stage 1 phase margin 63.9° at ss with passives low, 1.7 V and 125 °C.
  This record was made on the circuit before the amplifiers' bias rose
  by 1.5 times and before the core was redrawn, and was not run again.

## Layout

![Core layout](core_layout.png)

The core (amplifier 1 with its gap-reset switches and CMFB, and the
switches, capacitors and reference selection of stages 1 and 2) covers
21815 µm² (93.08 µm by 234.37 µm, the bounding box of the GDS that
`layout/amplifier_cell.tcl` builds, and signoff's figure core.area_um2 in the
clean-clone run named under Results). From the top: stage 1's reference
selection, the capacitor arrays of stage 1 (two rows) and stage 2 (one
row) in a ring of grounded dummies with a dummy row between the stages,
stage 2's reference selection, the summing-side switches in a row of their
own, the stage switches, the CMFB switches, the amplifier and its Miller
and CMFB capacitors. Each stage's Cs and Cf units stand in a
common-centroid array, the input pair is interdigitated, and the two sides
are mirror images. Each in-loop switch has an always-off dummy of its size
from the same top plate to the other summing node, so that each top plate
couples to both summing nodes equally
(`failures/core_summing_couplings.rst`). It passes DRC and LVS in CI.

Each output of amplifier 1 carries 99.7 fF of extracted wiring
(`attempts/core_output_wiring.rst`), against an aim of 50 fF that three
attempts did not reach; 21.6 fF of it is the fringe of the amplifier's own
Miller capacitor. Stage 1's phase margin on the extracted core stays above
66° at every corner (Results).

![Pair layout](pair_layout.png)

The pair (amplifier 2 or 3 with an odd and an even stage of one unit each)
is drawn by the same script with `CELL=pair` and covers 19427 µm² (90.68 µm
by 214.24 µm, signoff's pair.area_um2). It has the core's rows, with one
capacitor row and one reference selection for its odd stage, and the odd
stage's bus is ordered so that its Cs and Cf trunks carry equal wiring
(`failures/pair_odd_stage_wiring.rst`). The extracted pair carries about
99 fF of wiring on each output and 21 fF on each summing node on the stage
side with 4.5 fF more on the amplifier side (the extracted netlist of
`signoff run signoff/pair.toml` at commit 788d3b2).

![Comparator layout](comparator_layout.png)

The comparator is drawn by `layout/comparator.tcl` and covers 738 µm²
(26.2 µm by 28.2 µm, signoff's comparator.area_um2). The four input devices
stand in two rows of two fingers each (inp, refn, refp, inn over inn, refp,
refn, inp), so every device has its centroid on the axis, with a grounded
dummy at each end of each row. The latch, precharge devices, tails, output
inverters and SR latch are mirrored about the axis between oa and ob, and
the strobe delay with its 25 fF MIM stands beside them.

The three drawn blocks take 21815 + 2 × 19427 + 15 × 738 = 71745 µm² in the
converter (figures from the runs named under Results).

![Stage 1 residue](residue_settling.png)

The residue plot shows stage 1's output through the residue bench's last
four amplify phases (p2a high), at tt on the extracted core (`make plots`,
2026-12-24, commit ad4c6cc, residue error 0.108 LSB). Each threshold sample follows a full-scale
sample, and the gap reset starts every amplify phase from zero.
