# Recorded runs

Written by scripts/records.py from the runs of `make crossings`, `make overrange`,
`make mismatch` and `make tone`, and by scripts/couplings.py from those of
`make couplings`. Each target rewrites its own section, so do not edit this page by
hand.

These records hold the runs that CI does not make: the crossings of the process, supply
and temperature ranges, the recovery from an over-range input, the mismatch of the
whole converter, and a tone through the whole converter against the model on the same
instants. Failures are recorded as they came out. Every figure comes from the
schematic netlists, except amplifier 1 with stages 1 and 2, which is the extracted core
(the drawn core, C-only extraction) wherever a bench instantiates it. The Netlist column
of the tables names the cells that each run took from the extraction. Note that the
status words of `signoff sim`, quoted under each table, say "on the schematic" for
these runs even where the core was extracted. CPU time is the user plus system time of
`signoff sim` and the ngspice runs under it.

To renew a record, run its target on a built tree. The targets build the layout and the
correction logic first, and `RECORD_JOBS` sets how many simulations run at a time
(3 by default). Each run keeps its console log, its record (.json) and its folder under
build/records/. To repeat a single run, delete its record and run the script with
`--keep`, for example `python3 scripts/records.py crossings --keep`, which keeps the
others. `--table` writes the section again from the runs there.

<!-- crossings -->
## Crossings

The crossings are the corners that the specification's supply and temperature ranges
allow beyond the locked ones. Slow and cold (ss, 1.7 V, -40 °C) is the locked corner
ss_cold, which CI runs, so it is left out here. The passive crossings are ss_hot and
ff_cold with their resistor and capacitor corners swapped, and ss_cold_1v9 is an extra
crossing at the top of the supply range. Each block's shortest bench runs once at each
crossing, startup and stability in both modes, and the convert benches run at the fast
and hot crossing alone. The rows are those of the project, judged by `signoff sim`.

Note that the offset bench runs its nominal devices, because `signoff sim` takes no
single mismatch sample. Its offset is the systematic one, and no 3-sigma row judges it.
Power is shown where a convert bench prints it, but the specification holds it at tt.

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors | Kind |
|---|---|---|---|---|---|
| ff_hot_1v7 | ff | 1.7 | 125 | low | crossing |
| ss_hot_passives_low | ss | 1.7 | 125 | low | crossing |
| ff_cold_passives_high | ff | 1.9 | -40 | high | crossing |
| ss_cold_1v9 | ss | 1.9 | -40 | high | extra crossing |

Made by `make crossings` between 2026-12-22 and 2026-12-23 at commit a1d52ad with uncommitted changes in `benches/overrange.sp`, `benches/overrange_levels.inc`, `benches/overrange_post.py`, `benches/transfer.py`, `doc/records.md`, `records/`, `scripts/overrange_levels.py`, `scripts/records.py`, `tests/test_records.py`, `tests/test_transfer.py`. The runs took 66.7 CPU-minutes (user plus system time) in all.

| Bench | Corner | slow | Netlist | Figures | Result | CPU-min |
|---|---|---|---|---|---|---|
| tgate | ff_hot_1v7 |  | schematic | switch_ronc 0.405 ns | met | 0.0 |
| phases | ff_hot_1v7 |  | schematic | phase_gap 5.801 ns; phase_gap_long 5.819 ns; phase_lead 1.916 ns; phase_lead_long 1.919 ns; phase_reset 2.955 ns | met | 0.3 |
| offset | ff_hot_1v7 |  | schematic | offset_mv -0.1099 mV; delay_ns 1.467 ns | shown | 0.3 |
| startup | ff_hot_1v7 | 0 | schematic | startup 0 us | met | 0.0 |
| startup | ff_hot_1v7 | 1 | schematic | startup 0.621 us | met | 0.0 |
| stability | ff_hot_1v7 | 0 | extracted core | pm_stage1 65.8 deg; pm_stage2 71.53 deg; pm_stage3 74.28 deg; pm_stage4 74.28 deg; pm_stage5 73.7 deg; pm_stage6 79.64 deg; pm_cm 101.6 deg | met | 0.7 |
| stability | ff_hot_1v7 | 1 | extracted core | pm_stage1 75.53 deg; pm_stage2 79.44 deg; pm_stage3 81.22 deg; pm_stage4 81.22 deg; pm_stage5 80.82 deg; pm_stage6 84.89 deg; pm_cm 106 deg | met | 0.7 |
| residue | ff_hot_1v7 |  | extracted core | residue_error 0.2593 LSB | met | 2.8 |
| convert | ff_hot_1v7 |  | extracted core | code_error 1 LSB; power_fast 553.1 uW (held at tt only); model_match not measured (pending) | met | 15.4 |
| convert_slow | ff_hot_1v7 |  | extracted core | code_error_slow 1 LSB; power_slow 107.7 uW (held at tt only) | met | 17.4 |
| tgate | ss_hot_passives_low |  | schematic | switch_ronc 0.5787 ns | met | 0.0 |
| phases | ss_hot_passives_low |  | schematic | phase_gap 6.423 ns; phase_gap_long 6.501 ns; phase_lead 1.981 ns; phase_lead_long 2.035 ns; phase_reset 3.25 ns | met | 0.3 |
| offset | ss_hot_passives_low |  | schematic | offset_mv -0.4028 mV; delay_ns 2.044 ns | shown | 0.6 |
| startup | ss_hot_passives_low | 0 | schematic | startup 0 us | met | 0.5 |
| startup | ss_hot_passives_low | 1 | schematic | startup 0.6512 us | met | 0.0 |
| stability | ss_hot_passives_low | 0 | extracted core | pm_stage1 63.94 deg; pm_stage2 69.86 deg; pm_stage3 72.55 deg; pm_stage4 72.55 deg; pm_stage5 71.98 deg; pm_stage6 78.07 deg; pm_cm 97.16 deg | met | 0.6 |
| stability | ss_hot_passives_low | 1 | extracted core | pm_stage1 71.51 deg; pm_stage2 76.26 deg; pm_stage3 79.71 deg; pm_stage4 79.71 deg; pm_stage5 79.24 deg; pm_stage6 84.2 deg; pm_cm 101.8 deg | met | 0.7 |
| residue | ss_hot_passives_low |  | extracted core | residue_error 0.2871 LSB | met | 3.1 |
| tgate | ff_cold_passives_high |  | schematic | switch_ronc 0.28 ns | met | 0.0 |
| phases | ff_cold_passives_high |  | schematic | phase_gap 8.037 ns; phase_gap_long 8.037 ns; phase_lead 3.429 ns; phase_lead_long 3.43 ns; phase_reset 4.173 ns | met | 0.4 |
| offset | ff_cold_passives_high |  | schematic | offset_mv 0.1099 mV; delay_ns 1.151 ns | shown | 0.1 |
| startup | ff_cold_passives_high | 0 | schematic | startup 0.00625 us | met | 0.0 |
| startup | ff_cold_passives_high | 1 | schematic | startup 1.563 us | met | 0.0 |
| stability | ff_cold_passives_high | 0 | extracted core | pm_stage1 75.91 deg; pm_stage2 80.2 deg; pm_stage3 102 deg; pm_stage4 102 deg; pm_stage5 101.3 deg; pm_stage6 109.3 deg; pm_cm 106.5 deg | met | 3.4 |
| stability | ff_cold_passives_high | 1 | extracted core | pm_stage1 82.6 deg; pm_stage2 85.88 deg; pm_stage3 113.9 deg; pm_stage4 113.9 deg; pm_stage5 114 deg; pm_stage6 96.06 deg; pm_cm 121.8 deg | met | 3.5 |
| residue | ff_cold_passives_high |  | extracted core | residue_error 0.2675 LSB | met | 9.5 |
| tgate | ss_cold_1v9 |  | schematic | switch_ronc 0.4608 ns | met | 0.0 |
| phases | ss_cold_1v9 |  | schematic | phase_gap 8.84 ns; phase_gap_long 8.982 ns; phase_lead 3.507 ns; phase_lead_long 3.539 ns; phase_reset 4.462 ns | met | 0.3 |
| offset | ss_cold_1v9 |  | schematic | offset_mv -0.2563 mV; delay_ns 1.579 ns | shown | 0.1 |
| startup | ss_cold_1v9 | 0 | schematic | startup 0.0186 us | met | 0.1 |
| startup | ss_cold_1v9 | 1 | schematic | startup 1.627 us | met | 0.0 |
| stability | ss_cold_1v9 | 0 | extracted core | pm_stage1 75.7 deg; pm_stage2 79.78 deg; pm_stage3 100.5 deg; pm_stage4 100.5 deg; pm_stage5 99.85 deg; pm_stage6 107.4 deg; pm_cm 104.2 deg | met | 0.9 |
| stability | ss_cold_1v9 | 1 | extracted core | pm_stage1 79.94 deg; pm_stage2 83.53 deg; pm_stage3 117 deg; pm_stage4 117 deg; pm_stage5 116.1 deg; pm_stage6 127 deg; pm_cm 118 deg | met | 2.1 |
| residue | ss_cold_1v9 |  | extracted core | residue_error 0.1534 LSB | met | 2.8 |

### Unmet and failed

Every crossing run met its rows, and each offset run printed its figures.
<!-- end crossings -->

<!-- overrange -->
## Over-range

The over-range bench converts +-0.65 V and +-0.7 V differential levels, each followed
by an in-range level, at both rates with nominal devices (design review R8). The followers
are mid-scale, a level just past either stage 1 threshold, and a level near the far end
of the range. A correct converter clips an over-range level to code 0 or 255 and
converts the level after it within 1 LSB. The ideal code is floor((Vin + 0.6 V) / LSB)
with LSB = 4.6875 mV, clipped to 0 and 255. The two rows of records/overrange.toml hold
these limits, judged by `signoff sim`.

Made by `make overrange` on 2026-12-24 at commit 2f4d50e with uncommitted changes in `doc/attempts/tone_ff_hot_slow.rst`, `doc/failures/bench_cosim_trtol.rst`. The runs took 98.9 CPU-minutes (user plus system time) in all.

| Corner and rate | Netlist | Figures | Result | CPU-min |
|---|---|---|---|---|
| tt, 4 MS/s | extracted core | overrange_clip 0 LSB; overrange_follower 0 LSB | met | 15.3 |
| tt, 0.5 MS/s | extracted core | overrange_clip 0 LSB; overrange_follower 0 LSB | met | 18.7 |
| ss_cold, 4 MS/s | extracted core | overrange_clip 0 LSB; overrange_follower 0 LSB | met | 15.8 |
| ss_cold, 0.5 MS/s | extracted core | overrange_clip 0 LSB; overrange_follower 0 LSB | met | 19.3 |
| ff_hot, 4 MS/s | extracted core | overrange_clip 0 LSB; overrange_follower 0 LSB | met | 13.8 |
| ff_hot, 0.5 MS/s | extracted core | overrange_clip 0 LSB; overrange_follower 1 LSB | met | 16.2 |


| Follower | Largest error at tt, 4 MS/s (LSB) | Largest error at tt, 0.5 MS/s (LSB) | Largest error at ss_cold, 4 MS/s (LSB) | Largest error at ss_cold, 0.5 MS/s (LSB) | Largest error at ff_hot, 4 MS/s (LSB) | Largest error at ff_hot, 0.5 MS/s (LSB) |
|---|---|---|---|---|---|---|
| mid-scale | 0 | 0 | 0 | 0 | 0 | 1 |
| above the upper threshold | 0 | 0 | 0 | 0 | 0 | 1 |
| below the lower threshold | 0 | 0 | 0 | 0 | 0 | 1 |
| far end, opposite the over-range side | 0 | 0 | 0 | 0 | 0 | 1 |

| Level | Vin (V) | Ideal | Code at tt, 4 MS/s | Code at tt, 0.5 MS/s | Code at ss_cold, 4 MS/s | Code at ss_cold, 0.5 MS/s | Code at ff_hot, 4 MS/s | Code at ff_hot, 0.5 MS/s |
|---|---|---|---|---|---|---|---|---|
| 0 | +0.650000 | 255 | 255 | 255 | 255 | 255 | 255 | 255 |
| 1 | +0.002344 | 128 | 128 | 128 | 128 | 128 | 128 | 128 |
| 2 | -0.650000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 3 | +0.002344 | 128 | 128 | 128 | 128 | 128 | 128 | 128 |
| 4 | +0.700000 | 255 | 255 | 255 | 255 | 255 | 255 | 255 |
| 5 | +0.002344 | 128 | 128 | 128 | 128 | 128 | 128 | 129 (+1) |
| 6 | -0.700000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 7 | +0.002344 | 128 | 128 | 128 | 128 | 128 | 128 | 127 (-1) |
| 8 | +0.650000 | 255 | 255 | 255 | 255 | 255 | 255 | 255 |
| 9 | +0.152344 | 160 | 160 | 160 | 160 | 160 | 160 | 160 |
| 10 | -0.650000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 11 | +0.152344 | 160 | 160 | 160 | 160 | 160 | 160 | 160 |
| 12 | +0.700000 | 255 | 255 | 255 | 255 | 255 | 255 | 255 |
| 13 | +0.152344 | 160 | 160 | 160 | 160 | 160 | 160 | 161 (+1) |
| 14 | -0.700000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 15 | +0.152344 | 160 | 160 | 160 | 160 | 160 | 160 | 159 (-1) |
| 16 | +0.650000 | 255 | 255 | 255 | 255 | 255 | 255 | 255 |
| 17 | -0.152344 | 95 | 95 | 95 | 95 | 95 | 95 | 95 |
| 18 | -0.650000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 19 | -0.152344 | 95 | 95 | 95 | 95 | 95 | 95 | 95 |
| 20 | +0.700000 | 255 | 255 | 255 | 255 | 255 | 255 | 255 |
| 21 | -0.152344 | 95 | 95 | 95 | 95 | 95 | 95 | 96 (+1) |
| 22 | -0.700000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 23 | -0.152344 | 95 | 95 | 95 | 95 | 95 | 95 | 94 (-1) |
| 24 | +0.650000 | 255 | 255 | 255 | 255 | 255 | 255 | 255 |
| 25 | -0.560156 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| 26 | -0.650000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 27 | +0.560156 | 247 | 247 | 247 | 247 | 247 | 247 | 247 |
| 28 | +0.700000 | 255 | 255 | 255 | 255 | 255 | 255 | 255 |
| 29 | -0.560156 | 8 | 8 | 8 | 8 | 8 | 8 | 9 (+1) |
| 30 | -0.700000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 31 | +0.560156 | 247 | 247 | 247 | 247 | 247 | 247 | 246 (-1) |

A code that differs from the ideal one is followed by its error in LSB.
<!-- end overrange -->

<!-- mismatch -->
## Mismatch

The convert bench runs its 32 levels at 4 MS/s at tt, once with nominal devices and
once for each of 5 fixed mismatch seeds (seed K is ngspice's seed K).
The specification holds the code error with nominal devices, so these figures are a
record for the datasheet and gate nothing. Offset and gain error come from a
least-squares line of code on input over the 30 inner levels, against the ideal line
through code 127.5 at 0 V with one code per LSB. The end levels are left out because
their codes clip.

Made by `make mismatch` on 2026-12-24 at commit 0f3dfaf with uncommitted changes in `benches/overrange.sp`. The runs took 100.0 CPU-minutes (user plus system time) in all.

The runs simulated the extracted core.

Codes taken at code centres cannot show a gain error under about 0.42% (half an LSB at
119.5 LSB from mid-scale) or an INL under half an LSB. The last five columns therefore
come from the model that the convert bench fits to each run's own transistor codes, on
nine levels off the code centres in the same run. The bench runs that model without
noise on a slow ramp from 8 LSB below the range to 8 LSB above it and
places each of the 255 code transitions to half a ramp step. A least-squares line of
transition level on code, against the ideal transition k at (k - 128) LSB, gives the
offset at 0 V and the gain error. INL (of each transition) and DNL (of codes 1 to 254)
are what remains after that offset and gain are removed. These figures are only as
good as the fit, and the Model column gives the largest difference between the fitted
model's codes and the transistors' codes on the 32 levels.
The ramp of 0.03125 LSB a step resolves the gain error to 0.018%, the offset to 0.016 LSB, the INL to 0.055 LSB and the DNL to 0.031 LSB.

| Devices | Seed | Largest code error (LSB) | Offset (LSB) | Gain error (%) | Model against transistors (LSB) | Offset, fitted model (LSB) | Gain error, fitted model (%) | INL after offset and gain (LSB) | DNL after offset and gain (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| nominal devices | none | 0 | +0.00 | +0.00 | 0 | +0.06 | +0.029 | 0.09 | 0.09 |
| seed 1 | 1 | 4 | -4.00 | +0.00 | 0 | -3.88 | +0.033 | 0.08 | 0.12 |
| seed 2 | 2 | 0 | +0.00 | +0.00 | 0 | -0.29 | +0.036 | 0.15 | 0.19 |
| seed 3 | 3 | 2 | -2.00 | +0.00 | 0 | -1.60 | +0.015 | 0.04 | 0.03 |
| seed 4 | 4 | 1 | -0.70 | +0.36 | 1 | -0.49 | +0.041 | 0.10 | 0.06 |
| seed 5 | 5 | 2 | +1.87 | +0.24 | 1 | +1.65 | +0.038 | 0.09 | 0.12 |
<!-- end mismatch -->

<!-- tone -->
## Tone

The tone bench converts a coherent tone of 64 points at 31/64 of fs, 0.595 V differential
peak, through the whole converter on transistors without noise, at ngspice's default
reltol and in the mode that the run sets (design review R25). The transistor figures come
from the whole converter with the extracted core and schematic pairs and comparators.
SINAD is the power of a sine fitted to the 64 codes at the known frequency over the power
of what the fit leaves. The 3rd, 5th and 7th columns give the share of that residual power
in each harmonic, folded into the first Nyquist zone (bins 29, 27 and 25). The model runs
with the noiseless parameters that the model bench fitted at the same corner and mode, on
the tone's own sampling instants (the source's value and slope at each fall of p1a). The
ideal quantiser of the source on the same instants is given because, with 64 points, the
quantiser alone varies by several dB with the sampling phase. Beyond redundancy counts the
samples in which a stage's decision left its residue outside +-Vref, which the correction
cannot undo. The design review asks for a SINAD of at least 47.5 dB on transistors and the
model within 1 dB of it.

Made by `make tone` on 2026-12-24 at commit 2f4d50e with uncommitted changes in `doc/attempts/tone_ff_hot_slow.rst`, `doc/failures/bench_cosim_trtol.rst`. The runs took 430.0 CPU-minutes (user plus system time) in all.

| Corner | slow | Netlist | Transistors (dB) | Model (dB) | Difference (dB) | Quantiser (dB) | 3rd | 5th | 7th | Model 3rd | Beyond redundancy | Result | CPU-min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | extracted core | 49.35 | 49.04 | +0.31 | 51.04 | 0.11 | 0.01 | 0.01 | 0.01 | 0 | recorded | 33.8 + 3.7 |
| tt | 1 | extracted core | 49.60 | 49.28 | +0.32 | 50.14 | 0.20 | 0.01 | 0.02 | 0.01 | 0 | recorded | 39.5 + 15.3 |
| ss_hot | 0 | extracted core | 50.59 | 50.27 | +0.31 | 50.73 | 0.01 | 0.03 | 0.08 | 0.03 | 0 | recorded | 31.4 + 2.9 |
| ss_hot | 1 | extracted core | 49.85 | 49.95 | -0.10 | 50.99 | 0.07 | 0.07 | 0.02 | 0.01 | 0 | recorded | 30.1 + 14.7 |
| ss_cold | 0 | extracted core | 48.14 | 49.12 | -0.98 | 48.81 | 0.12 | 0.01 | 0.02 | 0.31 | 0 | recorded | 29.9 + 3.6 |
| ss_cold | 1 | extracted core | 49.89 | 50.22 | -0.34 | 50.41 | 0.00 | 0.07 | 0.01 | 0.01 | 0 | recorded | 36.2 + 15.2 |
| ff_cold | 0 | extracted core | 50.21 | 50.33 | -0.12 | 50.45 | 0.12 | 0.09 | 0.00 | 0.08 | 0 | recorded | 33.4 + 6.9 |
| ff_cold | 1 | extracted core | 49.46 | 49.75 | -0.29 | 49.84 | 0.11 | 0.09 | 0.04 | 0.18 | 0 | recorded | 38.8 + 20.0 |
| ff_hot | 0 | extracted core | 49.44 | 49.40 | +0.04 | 50.59 | 0.32 | 0.02 | 0.01 | 0.31 | 0 | recorded | 26.5 + 3.1 |
| ff_hot | 1 | extracted core | 47.67 | 48.65 | -0.98 | 49.84 | 0.35 | 0.08 | 0.00 | 0.13 | 0 | recorded | 30.8 + 14.2 |

CPU time is given for the tone run and then the model bench run.

### Stage errors

Each error is referred to the input in LSB. The sampling instant is the source at the
measured fall of p1a against the source on a regular clock, and the source is compared
with the pins at that instant. Stage 1 sampling compares the mean voltage across stage
1's Cs and Cf, read where p1a has fallen to 90% of the supply, with the pins. The run
steps at most 1 ns at 4 MS/s and 4 ns at 0.5 MS/s. The residues of stages
1 to 3, read at the end of their amplify phases, are compared with 2 Vin - D Vref of
each stage's own input (Vref = 0.6 V) and divided by 2, 4 and 8. The rms after the sine
fit leaves out the gain and delay at the tone's frequency, and the harmonic columns give
the rms of each folded harmonic of the error.

| Corner | slow | Error | rms (LSB) | After the sine fit (LSB) | 3rd (LSB) | 5th (LSB) | 7th (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 0 | sampling instant | 0.004 | 0.004 | 0.001 | 0.001 | 0.001 |
| tt | 0 | source to pins | 0.065 | 0.002 | 0.002 | 0.000 | 0.000 |
| tt | 0 | stage 1 sampling | 0.722 | 0.015 | 0.007 | 0.003 | 0.002 |
| tt | 0 | stage 1 residue | 0.083 | 0.053 | 0.041 | 0.016 | 0.004 |
| tt | 0 | stage 2 residue | 0.053 | 0.018 | 0.006 | 0.003 | 0.000 |
| tt | 0 | stage 3 residue | 0.013 | 0.013 | 0.001 | 0.003 | 0.003 |
| tt | 1 | sampling instant | 0.021 | 0.021 | 0.001 | 0.001 | 0.001 |
| tt | 1 | source to pins | 0.024 | 0.017 | 0.004 | 0.004 | 0.003 |
| tt | 1 | stage 1 sampling | 0.114 | 0.025 | 0.005 | 0.004 | 0.003 |
| tt | 1 | stage 1 residue | 0.083 | 0.064 | 0.051 | 0.025 | 0.013 |
| tt | 1 | stage 2 residue | 0.042 | 0.023 | 0.012 | 0.007 | 0.004 |
| tt | 1 | stage 3 residue | 0.018 | 0.018 | 0.005 | 0.006 | 0.002 |
| ss_hot | 0 | sampling instant | 0.039 | 0.039 | 0.003 | 0.001 | 0.005 |
| ss_hot | 0 | source to pins | 0.062 | 0.007 | 0.002 | 0.000 | 0.001 |
| ss_hot | 0 | stage 1 sampling | 1.265 | 0.049 | 0.022 | 0.001 | 0.005 |
| ss_hot | 0 | stage 1 residue | 0.089 | 0.056 | 0.044 | 0.023 | 0.011 |
| ss_hot | 0 | stage 2 residue | 0.047 | 0.019 | 0.009 | 0.005 | 0.001 |
| ss_hot | 0 | stage 3 residue | 0.016 | 0.016 | 0.002 | 0.004 | 0.004 |
| ss_hot | 1 | sampling instant | 0.014 | 0.014 | 0.001 | 0.001 | 0.001 |
| ss_hot | 1 | source to pins | 0.006 | 0.002 | 0.001 | 0.000 | 0.000 |
| ss_hot | 1 | stage 1 sampling | 0.174 | 0.012 | 0.004 | 0.001 | 0.001 |
| ss_hot | 1 | stage 1 residue | 0.083 | 0.062 | 0.050 | 0.025 | 0.013 |
| ss_hot | 1 | stage 2 residue | 0.037 | 0.023 | 0.013 | 0.008 | 0.005 |
| ss_hot | 1 | stage 3 residue | 0.017 | 0.017 | 0.004 | 0.008 | 0.003 |
| ss_cold | 0 | sampling instant | 0.025 | 0.025 | 0.002 | 0.007 | 0.003 |
| ss_cold | 0 | source to pins | 0.088 | 0.015 | 0.011 | 0.005 | 0.001 |
| ss_cold | 0 | stage 1 sampling | 1.665 | 0.114 | 0.102 | 0.038 | 0.016 |
| ss_cold | 0 | stage 1 residue | 0.126 | 0.054 | 0.047 | 0.016 | 0.008 |
| ss_cold | 0 | stage 2 residue | 0.054 | 0.020 | 0.006 | 0.007 | 0.006 |
| ss_cold | 0 | stage 3 residue | 0.033 | 0.023 | 0.017 | 0.007 | 0.003 |
| ss_cold | 1 | sampling instant | 0.014 | 0.014 | 0.000 | 0.001 | 0.001 |
| ss_cold | 1 | source to pins | 0.059 | 0.046 | 0.009 | 0.011 | 0.008 |
| ss_cold | 1 | stage 1 sampling | 0.229 | 0.044 | 0.018 | 0.010 | 0.008 |
| ss_cold | 1 | stage 1 residue | 0.074 | 0.061 | 0.051 | 0.022 | 0.012 |
| ss_cold | 1 | stage 2 residue | 0.040 | 0.020 | 0.010 | 0.002 | 0.003 |
| ss_cold | 1 | stage 3 residue | 0.028 | 0.022 | 0.014 | 0.009 | 0.002 |
| ff_cold | 0 | sampling instant | 0.016 | 0.016 | 0.003 | 0.003 | 0.002 |
| ff_cold | 0 | source to pins | 0.073 | 0.030 | 0.007 | 0.004 | 0.004 |
| ff_cold | 0 | stage 1 sampling | 0.393 | 0.039 | 0.007 | 0.001 | 0.003 |
| ff_cold | 0 | stage 1 residue | 0.073 | 0.054 | 0.042 | 0.018 | 0.004 |
| ff_cold | 0 | stage 2 residue | 0.054 | 0.022 | 0.009 | 0.002 | 0.000 |
| ff_cold | 0 | stage 3 residue | 0.017 | 0.016 | 0.001 | 0.004 | 0.005 |
| ff_cold | 1 | sampling instant | 0.021 | 0.021 | 0.001 | 0.001 | 0.001 |
| ff_cold | 1 | source to pins | 0.031 | 0.022 | 0.006 | 0.004 | 0.003 |
| ff_cold | 1 | stage 1 sampling | 0.072 | 0.029 | 0.006 | 0.005 | 0.003 |
| ff_cold | 1 | stage 1 residue | 0.089 | 0.067 | 0.054 | 0.026 | 0.014 |
| ff_cold | 1 | stage 2 residue | 0.045 | 0.026 | 0.015 | 0.005 | 0.002 |
| ff_cold | 1 | stage 3 residue | 0.020 | 0.019 | 0.002 | 0.002 | 0.004 |
| ff_hot | 0 | sampling instant | 0.006 | 0.006 | 0.001 | 0.001 | 0.001 |
| ff_hot | 0 | source to pins | 0.056 | 0.003 | 0.001 | 0.001 | 0.000 |
| ff_hot | 0 | stage 1 sampling | 0.569 | 0.027 | 0.007 | 0.004 | 0.004 |
| ff_hot | 0 | stage 1 residue | 0.107 | 0.080 | 0.061 | 0.028 | 0.007 |
| ff_hot | 0 | stage 2 residue | 0.053 | 0.036 | 0.026 | 0.008 | 0.004 |
| ff_hot | 0 | stage 3 residue | 0.021 | 0.021 | 0.003 | 0.008 | 0.009 |
| ff_hot | 1 | sampling instant | 0.021 | 0.021 | 0.001 | 0.001 | 0.001 |
| ff_hot | 1 | source to pins | 0.009 | 0.002 | 0.001 | 0.000 | 0.000 |
| ff_hot | 1 | stage 1 sampling | 0.090 | 0.015 | 0.002 | 0.002 | 0.001 |
| ff_hot | 1 | stage 1 residue | 0.170 | 0.118 | 0.095 | 0.048 | 0.023 |
| ff_hot | 1 | stage 2 residue | 0.063 | 0.061 | 0.040 | 0.017 | 0.006 |
| ff_hot | 1 | stage 3 residue | 0.032 | 0.031 | 0.010 | 0.006 | 0.006 |
<!-- end tone -->

<!-- couplings -->
## Couplings

The summing side of amplifier 1 is where the drawn core loses most of its residue
accuracy (design review R19). This record lists every coupling capacitor of the
extracted core that touches a summing-side net (sump, sumn, ampp, ampn and the top
plates of stages 1 and 2), classes each by the charge that it moves between the
opening of its stage's top-plate switch and the end of its amplify phase, and reruns
the residue bench at tt with groups of couplings moved to ground. A coupling C between
nets a and b is moved by replacing it with C from a to vss and C from b to vss, so
every net keeps its load. `make couplings` builds the layout and renews this section,
and runs two simulations at a time.

Made by `make couplings` on 2026-12-24 at commit b234130. The runs took 54.0 CPU-minutes (user plus system time) in all.

The netlist is `build/couplings/extract/core.spice` (sha256 4f7431253a7e), the Magic C-only extraction of the drawn
core. It holds 1026 coupling capacitors, and 128 of them touch a summing-side net (267.1 fF in all).
Each run simulates the residue bench at tt on a copy of it, through the `extracted` key
of the core's cell in a copy of the sign-off configuration, with every other block on
its schematic. Copies, configurations and run folders are under build/couplings/, and
build/couplings/imbalance.csv holds every comparison of the imbalance table below.

### Timing

Each stage's window runs from the opening of its top-plate switch, the end of its
sampling, to the end of its amplify phase. The advanced phase opens the top plates
before the bottom plates, and the gap reset shorts the summing nodes and the outputs at
the start of each non-overlap interval, so the summing nodes lose the other stage's
residue only to the extent that the reset equalises them.

| Stage | Samples in | Top plates to vcm in | Amplifies in | Decision lines | Gap reset |
|---|---|---|---|---|---|
| 1 | p1 | p1a | p2 | hi1, lo1 | pg |
| 2 | p2 | p2a | p1 | hi2, lo2 | pg |

### Classes

A coupling is classed by its other net, from the summing-side net's stage.
The two ends of a coupling between two summing-side nets give the same class.

| Class | Other net | Couplings | Total (fF) | Own plates (fF) |
|---|---|---|---|---|
| like Cs | The stage's own Cs plate, or its DAC nets, which step with the plate when the reference is selected. For a shared summing node, the stage that owns the other net. | 4 | 66.41 | 66.41 |
| like Cf | The stage's own Cf plate, or the amplifier output, which the feedback plate joins during amplify. | 6 | 66.04 | 66.00 |
| previous sample | A top plate, Cs, Cf or DAC net of the other stage, a top plate seen from a shared summing node, or the stage's sampled inputs. The other net holds or settles to the other stage's residue during the window, and the inputs already track the next sample. | 16 | 26.68 | |
| summing-node load | Another summing-side net of the same stage that is not a top plate of the other stage (the twin top plate, or the summing nodes among themselves). Its charge follows the amplifier's input error in the same window, as an input load does. | 4 | 3.19 | |
| amplifier-internal | A net inside amplifier 1 other than its outputs. | 14 | 2.66 | |
| single-ended line | Phases, decisions and the DAC decode, references and vcm, bias and supplies. | 84 | 102.15 | |

Own plates are a top plate's couplings to its own stage's Cs or Cf plate on the
same side, the edge field of the capacitor itself. They are part of Cs and Cf,
so the capacitor table below judges them by the ratio instead of a pair.

### Groups moved to ground

Note that moving a coupling between two nets that the switches join (a top plate
and its summing node) adds twice its value to the joined node's load, so a
group's figure shows the loss of the coupling and a larger summing-node load
together. Moving a Cs-like coupling without its Cf-like twin changes the
capacitor ratio, so the own plates are moved as one group of their own.

The two controls change nothing that the circuit can see, yet they move a single
sample's error by up to 0.008 LSB where its decision stays the same, and the
residue error by up to 0.018 LSB.
In 2 of their samples the decision differs from the extracted core's, so
the residue takes the other sign (a sample at 147 mV lies within the
comparators' offset of the threshold).
A group's figure is only telling where it differs from the extracted core's by
clearly more than that.

| Group | Couplings | Total (fF) | Residue error (LSB) | Signed errors in LSB (decisions) | Run | CPU-min |
|---|---|---|---|---|---|---|
| none (the extracted core) | 0 | 0.00 | 0.1152 | -0.115 (0), +0.007 (+1), +0.034 (0), -0.097 (-1) | `build/couplings/none/run` | 3.1 |
| like Cs, own plates left | 0 | 0.00 | 0.1152 | -0.115 (0), +0.007 (+1), +0.034 (0), -0.097 (-1) | `build/couplings/cs/run` | 3.1 |
| like Cf, own plates left | 2 | 0.04 | 0.1147 | -0.115 (0), +0.006 (+1), +0.034 (0), -0.096 (-1) | `build/couplings/cf/run` | 3.5 |
| top plates to their own Cs and Cf plates | 8 | 132.41 | 0.1331 | -0.133 (0), +0.031 (+1), +0.046 (0), -0.127 (-1) | `build/couplings/own/run` | 3.4 |
| previous sample | 16 | 26.68 | 0.0759 | -0.076 (0), -0.032 (+1), -0.004 (0), -0.055 (-1) | `build/couplings/previous/run` | 3.1 |
| previous sample, other nets than summing-side ones | 6 | 0.34 | 0.0777 | -0.076 (0), -0.034 (+1), -0.008 (0), -0.078 (-1) | `build/couplings/previous_far/run` | 3.2 |
| previous sample, top plates to the other stage's top plates | 2 | 0.53 | 0.1150 | -0.115 (0), +0.006 (+1), +0.034 (0), -0.097 (-1) | `build/couplings/previous_tops/run` | 3.0 |
| previous sample, summing nodes to top plates | 8 | 25.81 | 0.1165 | -0.116 (0), +0.010 (+1), +0.036 (0), -0.095 (-1) | `build/couplings/previous_shared/run` | 3.2 |
| summing-node load | 4 | 3.19 | 0.1145 | -0.114 (0), +0.005 (+1), +0.037 (0), -0.090 (-1) | `build/couplings/summing/run` | 3.3 |
| amplifier-internal | 14 | 2.66 | 0.1133 | -0.113 (0), +0.027 (+1), +0.028 (0), -0.095 (-1) | `build/couplings/amplifier/run` | 3.5 |
| single-ended lines | 76 | 27.24 | 0.0798 | -0.080 (0), +0.041 (+1), +0.067 (0), -0.061 (-1) | `build/couplings/line/run` | 3.2 |
| every coupling between two signal nets | 226 | 543.74 | 0.0963 | -0.087 (0), -0.009 (+1), -0.096 (-1), -0.081 (-1) | `build/couplings/signal/run` | 3.2 |
| every coupling that touches a summing-side net | 120 | 192.21 | 0.0438 | -0.029 (0), +0.025 (+1), +0.032 (0), -0.044 (-1) | `build/couplings/touching/run` | 3.3 |
| couplings among summing-side nets alone | 14 | 29.52 | 0.1180 | -0.117 (0), +0.009 (+1), +0.039 (0), -0.118 (-1) | `build/couplings/among/run` | 3.1 |
| summing-side nets to Cs and Cf plates | 16 | 132.79 | 0.0875 | -0.087 (0), -0.015 (+1), -0.003 (0), -0.082 (-1) | `build/couplings/plates/run` | 3.0 |
| control: every coupling to vdd | 77 | 216.08 | 0.0972 | -0.031 (+1), +0.001 (+1), +0.027 (0), -0.097 (-1) | `build/couplings/control_vdd/run` | 2.9 |
| control: every coupling scaled by 1 + 1e-6 | 1026 | 2218.88 | 0.1143 | -0.114 (0), +0.006 (+1), -0.052 (-1), -0.089 (-1) | `build/couplings/control_scaled/run` | 3.0 |

The signed errors are those of the four samples of the residue bench, at
+147, +153, -147 and -153 mV in that order, each with stage 1's decision, from
the extracted core as modified by each group.

### Stage capacitors with their wiring

The extraction adds wiring to each capacitor besides the MIM device. A top plate's
coupling to the other side's plate (cross) subtracts from the differential value,
and the stage's gain follows the ratio of the net Cs to the net Cf.

| Stage | Side | Cs same side (fF) | Cs cross (fF) | Cf same side (fF) | Cf cross (fF) | Net Cs less net Cf (fF) |
|---|---|---|---|---|---|---|
| 1 | p | 24.228 | 0.000 | 24.141 | 0.000 | +0.087 |
| 1 | n | 24.228 | 0.000 | 24.141 | 0.000 | +0.087 |
| 2 | p | 8.975 | 0.000 | 8.860 | 0.018 | +0.133 |
| 2 | n | 8.975 | 0.000 | 8.860 | 0.018 | +0.133 |

### Imbalances

A coupling to a differential pair cancels only where the same summing-side net
couples equally to both nets of the pair, so such a coupling is matched against
the same net's coupling to the pair's other net. A coupling to a single-ended line
is matched against the twin net's coupling to the same line (topp1 against topn1,
sump against sumn). Two summing-side nets that the switches join in some phase (a
top plate and its summing node) are matched against the mirror image of their
coupling. A top plate's couplings to its own Cs and Cf plates are left to the
capacitor table.

The table gives the 25 largest differences above 0.05 fF, of 34 above it
and 70 comparisons in all, from the extracted core.
Stage nets are shown by their MDAC name and stage number (topp1 is
xstages_xstage1_topp), and dacp1 stands for every net between csp1 and its
reference switches. Unnamed nets keep Magic's name, which holds their position.

| Net | Other net | fF | Class | Matched by | Matching fF | Difference (fF) |
|---|---|---|---|---|---|---|
| ampp | vss | 1.409 | single-ended line | ampn to vss | 2.244 | -0.835 |
| ampn | xamp_d1a | 0.435 | amplifier-internal | ampn to xamp_d1b | 0.003 | +0.432 |
| topp1 | topp2 | 0.266 | previous sample | topp1 to topn2 | 0.000 | +0.266 |
| topn1 | topp2 | 0.000 | previous sample | topn1 to topn2 | 0.266 | -0.266 |
| topp2 | topp1 | 0.266 | previous sample | topp2 to topn1 | 0.000 | +0.266 |
| topn2 | topp1 | 0.000 | previous sample | topn2 to topn1 | 0.266 | -0.266 |
| ampp | xamp_d1a | 0.635 | amplifier-internal | ampp to xamp_d1b | 0.375 | +0.260 |
| topp2 | vdd | 1.213 | single-ended line | topn2 to vdd | 1.000 | +0.213 |
| topp1 | vdd | 1.094 | single-ended line | topn1 to vdd | 0.881 | +0.213 |
| topp1 | vss | 14.317 | single-ended line | topn1 to vss | 14.107 | +0.211 |
| topp1 | vrefn | 0.000 | single-ended line | topn1 to vrefn | 0.125 | -0.125 |
| topp1 | vrefp | 0.125 | single-ended line | topn1 to vrefp | 0.000 | +0.125 |
| topp1 | mid2 | 0.123 | single-ended line | topn1 to mid2 | 0.000 | +0.123 |
| topp2 | mid2 | 0.123 | single-ended line | topn2 to mid2 | 0.005 | +0.118 |
| topp2 | vrefn | 0.000 | single-ended line | topn2 to vrefn | 0.113 | -0.113 |
| topp2 | vrefp | 0.113 | single-ended line | topn2 to vrefp | 0.000 | +0.113 |
| topp2 | p1b | 0.310 | single-ended line | topn2 to p1b | 0.224 | +0.087 |
| topp1 | p1b | 0.088 | single-ended line | topn1 to p1b | 0.002 | +0.086 |
| topp1 | hi2 | 0.081 | single-ended line | topn1 to hi2 | 0.000 | +0.081 |
| topp1 | hib2 | 0.080 | single-ended line | topn1 to hib2 | 0.000 | +0.080 |
| topp1 | lo2 | 0.080 | single-ended line | topn1 to lo2 | 0.000 | +0.080 |
| topp1 | lob2 | 0.080 | single-ended line | topn1 to lob2 | 0.000 | +0.080 |
| topp1 | midb2 | 0.080 | single-ended line | topn1 to midb2 | 0.000 | +0.080 |
| topp2 | hi2 | 0.080 | single-ended line | topn2 to hi2 | 0.000 | +0.080 |
| topp2 | lo2 | 0.080 | single-ended line | topn2 to lo2 | 0.000 | +0.080 |
<!-- end couplings -->
