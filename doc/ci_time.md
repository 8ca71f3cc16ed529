# CI time

`.ci/run` must end within 60 minutes on a machine with two cores, which is 120 minutes of one core, and the plan's budget is 50 minutes. It prints the time of each step, and `tests/run.tcl` prints the time of each test file. A core-second is a second of one core. The time of a run is taken from its folder under `build/signoff/`, from its deck to the last log that it or its post script wrote, with two runs at a time on the two cores.

## Tolerance of the benches

A figure counts only at a converged tolerance. Every bench states its relative tolerance (`reltol` in an `.options` line, or ngspice's default of 1e-3 written out) and the largest step of each transient, and `tests/tolerance.test` fails when a deck loses or changes one of them. Each bench was run once at tt with its own setting and once at `reltol` = 1e-4 with steps of at most 1 ns, by `tclsh benches/converge.tcl BENCH TAG --reltol 1e-4 --step 1n`, which copies the benches with the tolerance changed into `build/converge/TAG/` and runs `signoff sim` on the extracted netlists. The margin is the distance of the figure from its nearest limit, and the rule is that the two runs differ by at most a tenth of it. The time ratio is that of the tight run over the bench's own, both taken with other runs on the machine. The runs of the `sc_lowpass` benches were made on the design of commit 5745165, those of the OTA and `hall_bias` benches on netlists that are the same since commit 873df63. The runs are named by their `TAG`: `BENCH-tt-base` and `BENCH-tt-r4-s1` for the OTA and `hall_bias` benches (`ota_offset-tt-r4` for the operating-point run of `ota_offset`, with `--samples 0`; `startup-tt-r4-s1` with `--minutes 150`), `step-p4-tt` and `step-p4-tt-r5`, `coil-tt` and `coil-tt-r5`, and `kick-tt-base` and `kick-tt-r4`. The `step` runs of the second table are `step-tt-r3-s1`, `step-tt-r4-s20` and `step-tt-r4-s1`, and a `signoff sim` at the same commit for 5e-3.

| Bench | Setting | Figure at tt | Bench | Tight run | Margin | Time ratio |
|---|---|---|---|---|---|---|
| `ota_loop` | `reltol` 1e-3, AC | `a0_db`, `ugf_mhz`, `pm_deg` at 1.8 V | 102.45, 41.715, 57.677 | the same | 16.45, 16.7, 2.3 | 1.2 |
| `ota_gain` | 1e-3, AC | `a0_swing_db` at 1.62 V | 99.267 | 99.271 | 13.3 | 0.9 |
| `ota_settle` | 1e-4, 0.25 ns | `settle_ns` at 1.8 V | 31.885 | the same (the setting is the tight run) | 18.1 | 1.0 |
| `ota_offset` | 1e-3, operating point | `out_offset_v` | 0.41692 mV | the same | 0.2996 V | 1.0 |
| `phases` | 1e-3, 0.1 ns | `gap_min_ns`, `advance_min_ns` at 1.8 V | 5.2474, 1.5582 | 5.2381, 1.5545 | 4.25, 1.26 | 1.2 |
| `loop_amp` | 1e-3, AC | `a0_db`, `gm_cg_per_s`, `imax_ua` at 1.8 V | 44.996, 16667, 0.44873 | the same | 5.0, 3333, 0.149 | 1.0 |
| `mirror_dc` | 1e-3, operating point | `dc_ratio_err_pct` at 1.8 V | 0.012421 | the same | 1.49 | 1.2 |
| `ih_clock` | 5e-3, 20 ns | `dev_pct` at 1.8 V and 1.62 V | 0.557, 0.590 | 0.509, 0.644 | 1.44, 1.41 | 4.2 |
| | | `ih_err_8m_pct`, `ibias_err_8m_pct`, `ratio_err_4m_pct` at 1.8 V | 5.261, 5.265, 0.0863 | 5.306, 5.309, 0.0863 | 3.76 (beyond its limit), 4.74, 1.41 | |
| `bias_loop` | 5e-3, 20 ns | `overshoot_8m_pct`, `overshoot_4m_pct` | 0.0741, 0.0186 | 0.0730, 0.0205 | 9.93, 9.98 | 7.9 |
| `startup` | 5e-3, 20 ns | `t_settle_us`, `t_settle_late_us` | 84.44, 85.76 | 84.25, 85.49 | 65.6, 64.2 | 8.4 |
| `step` | 1e-4, 1 ns | `fc_err_pct`, `out_fixed_mv`, `sensitivity_v_per_t`, `polarity` | 0.7278, 9.404, 2.0805, 0.9639 | the same (the setting is the tight run); at 2e-5 and 0.5 ns 0.7314, 9.249, 2.0809, 0.9638 | 2.27, 40.6, 0.0143, 0.464 | 2.5 for 2e-5 and 0.5 ns |
| `kickback` | 5e-4, 0.5 ns | `residue_uv`, `residue_coil_uv` | 0.014777, 3.2978 | 0.014124, 3.2863 | 1.89, 3097 | 1.8 |
| `coil_tone` | 1e-4, 1 ns | `cap_loss_db` | -0.02479 | the same (the setting is the tight run); at 2e-5 and 0.5 ns -0.02480 | 0.0252 | 2.0 for 2e-5 and 0.5 ns |

The `hall_bias` benches keep their 5e-3 and 20 ns, because every figure lies well within a tenth of its margin of the tight run, which costs four to eight times as much. The `step` bench does not. The table below comes from the `step` bench at tt on the design before the top-plate switches were changed (transmission gates of four units), where the fixed point of `OUT` was large, so that each setting shows what it hides.

| `step` setting | `fc_err_pct` | `out_fixed_mv` | `sensitivity_v_per_t` | `polarity` | Time |
|---|---|---|---|---|---|
| `reltol` 5e-3, 20 ns (the bench until this change) | 1.471 | 0.015 | 2.0512 | 0.9738 | 40 s |
| 1e-3, 1 ns | 1.332 | 94.7 | 2.0683 | 0.9687 | 75 s |
| 1e-4, 20 ns | 0.555 | 106.3 | 2.0782 | 0.9630 | 146 s |
| 1e-4, 1 ns (the bench now) | 0.456 | 105.9 | 2.0868 | 0.9591 | 156 s |

At 5e-3 the bench could not see the charge that the top-plate switches left each period at all, and read the pole a point high. At 1e-4 with a 20 ns step the sensitivity differed from the 1 ns run by 0.0086 V/T, more than a tenth of its margin of 0.008 V/T to the limit of 2.0948 V/T, so the bench takes 1e-4 with steps of at most 1 ns in all its runs, including the first run that finds the resistance of the SC resistor. `coil_tone` takes the same setting. `kickback` keeps 5e-4 with 0.5 ns steps.

## Measured

The run below is `.ci/run` on a clean clone at commit 38cac74 with `taskset -c 0,1`, `CI=true` and an empty HOME, while other work ran on the other six cores of this machine. It ended with SIGNOFF OPEN and exit 0 after 3998 s.

| Step | Wall time |
|---|---|
| `make test` (the gm/ID tables 314 s, the sizing, netlists, layouts and extractions, then 531 core-seconds of test files in two lanes) | 712 s |
| `make` | 21 s |
| `drc`, `lvs`, `pex` of five cells | 77 s |
| `spec` | 2795 s |
| `faults` | 469 s |
| total | 3998 s |

| Bench | Runs | Simulated time of a run | Core-seconds |
|---|---|---|---|
| `ota_loop`, `ota_gain`, `ota_settle`, `ota_offset` | 22, 22, 22, 40 | | 353 |
| `phases` | 18 | 0.44 us and 0.88 us | 250 |
| `loop_amp` | 18 | | 101 |
| `ih_clock` | 18 | 2 us and 10 us, two `hall_bias` | 635 |
| `mirror_dc` | 18 | operating point | 15 |
| `bias_loop` | 3 | 2 us and 72 us, two `hall_bias` | 500 |
| `startup` | 3 | 160 us and 260 us, one `hall_bias` | 834 |
| `step`, nine corners at 1.8 V | 9 | 1 us and four runs of 1.75 us, both blocks, 1e-4 and 1 ns | 1682 |
| `step`, the runs without a field at 1.62 V | 9 | 1 us and two runs of 1.75 us | 921 |
| `kickback` | 3 | three runs of 1.3 us, `sc_lowpass` | 69 |
| `coil_tone` | 3 | two runs of 3.5 us, `sc_lowpass` | 162 |
| faults `cs_doubled`, `phase_swap`, `coil_swap`, `hall_coil_inverted` | one `step` run at tt each, and a build | as `step` | about 210 each |
| faults `mirror_half`, `guard_ring_removed`, `mim_via_open` | | | 66 |

The run is 398 s over the 60 minutes and 998 s over the plan's 50. Against the run at commit d61201a (3052 s, with the benches at 5e-3), the converged `step` bench costs about 2250 core-seconds more at the nine corners and the fixed-point row at 1.62 V adds 921, while moving the faults to one-corner rows took 716 s of faults down to 469 s. `yardsizer:tool:ci_budget` stays on the pending list with these figures. The cuts that the plan names are not made yet: the start-up rows at 100 us with shorter records, benches of one circuit in one deck, `make test` without the simulations that `signoff` runs, and shorter records where a run shows that the figure moves by less than a tenth of its margin. Two were tried here and dropped. The first run of the `step` bench at 5e-3 with 20 ns steps would save about 17 s a run, but at tt it read the sensitivity 0.0044 V/T low against the all-tight run, three times a tenth of the row's margin (run `step-firstloose-tt` of `benches/converge.tcl`, with the deck edited, at commit 3c9651b's design). The start-up rows at 100 us would save about 80 s of wall time and belong with the other cuts of the start-up bench.

## The benches that are not built

The flatness bench will hold both blocks like `step`, at the same converged tolerance, which costs about 21 s of one core per simulated microsecond (a `step` run at 1.8 V takes about 185 core-seconds for 8 us). The records of the plan then cost the following.

| Bench | Runs | Simulated time of a run | Core-minutes |
|---|---|---|---|
| `flatness`, nine corners | 9 | at most 12.5 us | 39 |
| `flatness`, Monte Carlo at 1.62 V | 40 | at most 3.5 us | 49 |
| `flatness`, MiM cap corners (stretch) | 2 | at most 12.5 us | 9 |

The CI run above already takes 133 minutes of the two cores' 120, so the flatness bench cannot be added before the cuts of the CI budget are made. `signoff/pending` keeps `yardsizer:tool:ci_budget` until they are.

## What was cut to fit

The first run of `ih_clock`, `bias_loop` and `step`, which finds the resistance of the SC resistor as built, was 8 us, 8 us and 5 us long. It now takes 2 us, 2 us and 1 us, and corrects the mean current for the charge that goes into `CX` while `X` settles. The `step` bench makes its runs with `alter` of DC sources, without a `reset` that reloads the netlist (about 1 s each). `tests/run.tcl` runs the test files in two lanes. Together this took about 540 core-seconds off `ih_clock` and `bias_loop` (1545 core-seconds in the clean run of commit d6ebf3f on eight cores, which had the long first runs) and about 13 s of one core off each `step` run, and `make test` took 752 s against 931 s on two cores at commit 51fb09d, with more test files. The four faults of `sc_lowpass` that `step` catches now run at tt alone (rows `fc_tt`, `polarity_tt` and `sensitivity_tt`) instead of the nine corners, which took the `faults` group from 716 s to 469 s on two cores with the costlier converged deck.
