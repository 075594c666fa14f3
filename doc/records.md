# Recorded runs

Written by scripts/records.py from the runs of `make crossings`, `make overrange` and
`make mismatch`. Each target rewrites its own section, so do not edit this page by hand.

These records hold the runs that CI does not make: the crossings of the process, supply
and temperature ranges, the recovery from an over-range input, and the mismatch of the
whole converter. Failures are recorded as they came out. Every figure comes from the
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
by an in-range level, at 4 MS/s with nominal devices (design review R8). The followers
are mid-scale, a level just past either stage 1 threshold, and a level near the far end
of the range. A correct converter clips an over-range level to code 0 or 255 and
converts the level after it within 1 LSB. The ideal code is floor((Vin + 0.6 V) / LSB)
with LSB = 4.6875 mV, clipped to 0 and 255. The two rows of records/overrange.toml hold
these limits, judged by `signoff sim`.

Made by `make overrange` on 2026-12-23 at commit a1d52ad with uncommitted changes in `benches/overrange.sp`, `benches/overrange_levels.inc`, `benches/overrange_post.py`, `benches/transfer.py`, `doc/records.md`, `records/`, `scripts/overrange_levels.py`, `scripts/records.py`, `tests/test_records.py`, `tests/test_transfer.py`. The runs took 32.2 CPU-minutes (user plus system time) in all.

| Corner | Netlist | Figures | Result | CPU-min |
|---|---|---|---|---|
| tt | extracted core | overrange_clip 0 LSB; overrange_follower 1 LSB | met | 15.4 |
| ss_cold | extracted core | overrange_clip 0 LSB; overrange_follower 3 LSB | missed | 16.8 |

- ss_cold, missed:
  `row overrange_follower, missed on the schematic: 3 LSB (at most 1) at ss_cold`

| Follower | Largest error at tt (LSB) | Largest error at ss_cold (LSB) |
|---|---|---|
| mid-scale | 0 | 1 |
| above the upper threshold | 1 | 2 |
| below the lower threshold | 1 | 2 |
| far end, opposite the over-range side | 1 | 3 |

| Level | Vin (V) | Ideal | Code at tt | Code at ss_cold |
|---|---|---|---|---|
| 0 | +0.650000 | 255 | 255 | 255 |
| 1 | +0.002344 | 128 | 128 | 129 (+1) |
| 2 | -0.650000 | 0 | 0 | 0 |
| 3 | +0.002344 | 128 | 128 | 127 (-1) |
| 4 | +0.700000 | 255 | 255 | 255 |
| 5 | +0.002344 | 128 | 128 | 129 (+1) |
| 6 | -0.700000 | 0 | 0 | 0 |
| 7 | +0.002344 | 128 | 128 | 127 (-1) |
| 8 | +0.650000 | 255 | 255 | 255 |
| 9 | +0.152344 | 160 | 161 (+1) | 161 (+1) |
| 10 | -0.650000 | 0 | 0 | 0 |
| 11 | +0.152344 | 160 | 160 | 160 |
| 12 | +0.700000 | 255 | 255 | 255 |
| 13 | +0.152344 | 160 | 161 (+1) | 162 (+2) |
| 14 | -0.700000 | 0 | 0 | 0 |
| 15 | +0.152344 | 160 | 160 | 159 (-1) |
| 16 | +0.650000 | 255 | 255 | 255 |
| 17 | -0.152344 | 95 | 95 | 95 |
| 18 | -0.650000 | 0 | 0 | 0 |
| 19 | -0.152344 | 95 | 94 (-1) | 94 (-1) |
| 20 | +0.700000 | 255 | 255 | 255 |
| 21 | -0.152344 | 95 | 95 | 96 (+1) |
| 22 | -0.700000 | 0 | 0 | 0 |
| 23 | -0.152344 | 95 | 94 (-1) | 93 (-2) |
| 24 | +0.650000 | 255 | 255 | 255 |
| 25 | -0.560156 | 8 | 8 | 10 (+2) |
| 26 | -0.650000 | 0 | 0 | 0 |
| 27 | +0.560156 | 247 | 248 (+1) | 245 (-2) |
| 28 | +0.700000 | 255 | 255 | 255 |
| 29 | -0.560156 | 8 | 8 | 11 (+3) |
| 30 | -0.700000 | 0 | 0 | 0 |
| 31 | +0.560156 | 247 | 248 (+1) | 244 (-3) |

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

Made by `make mismatch` on 2026-12-23 at commit a1d52ad with uncommitted changes in `Makefile`, `benches/overrange.sp`, `benches/overrange_levels.inc`, `benches/overrange_post.py`, `benches/transfer.py`, `doc/records.md`, `records/`, `scripts/overrange_levels.py`, `scripts/records.py`, `tests/test_records.py`, `tests/test_transfer.py`. The runs took 105.7 CPU-minutes (user plus system time) in all.

The runs simulated the extracted core.

| Devices | Seed | Largest code error (LSB) | Offset (LSB) | Gain error (%) |
|---|---|---|---|---|
| nominal devices | none | 1 | +0.00 | +0.87 |
| seed 1 | 1 | 3 | -2.67 | +0.53 |
| seed 2 | 2 | 2 | -0.63 | +0.75 |
| seed 3 | 3 | 4 | +3.10 | +0.58 |
| seed 4 | 4 | 1 | -0.67 | +0.53 |
| seed 5 | 5 | 3 | -2.53 | +0.61 |
<!-- end mismatch -->
