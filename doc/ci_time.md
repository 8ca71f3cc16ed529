# CI time

`.ci/run` must end within 60 minutes on a machine with two cores, which is 120 minutes of one core. It prints the time of each step, and `tests/run.tcl` prints the time of each test file. The table below gives the time of every step and every bench of the plan, from a clean clone at commit d61201a run with `taskset -c 0,1` and an empty HOME on this machine (`.ci/run`, 3052 s in all). A core-second is a second of one core. The time of a run is taken from its folder under `build/signoff/`, from its deck to its log, with two runs at a time on the two cores.

## Measured

| Step or bench | Runs | Simulated time of a run | Core-seconds |
|---|---|---|---|
| `make test`, in all | | | 752 s of the run |
| `make test`: the test files, in two lanes (the longest `size.test`, 170 s) | | | 534 |
| `make` | | | 20 s of the run |
| `drc`, `lvs`, `pex` of five cells | | | 86 s of the run |
| `ota_loop`, `ota_gain`, `ota_settle`, `ota_offset` | 22, 22, 22, 40 | | 371 |
| `phases` | 18 | 0.44 us and 0.88 us | 267 |
| `loop_amp` | 18 | | 100 |
| `ih_clock` | 18 | 2 us and 10 us, two `hall_bias` | 615 |
| `mirror_dc` | 18 | operating point | 16 |
| `bias_loop` | 3 | 2 us and 72 us, two `hall_bias` | 387 |
| `startup` | 3 | 160 us and 260 us, one `hall_bias` | 813 |
| `step` | 9 | 1 us and four runs of 1.7 us, both blocks | 351 |
| `kickback` | 3 | three runs of 1.3 us, `sc_lowpass` | 80 |
| faults `cs_doubled`, `phase_swap`, `coil_swap`, `hall_coil_inverted` | 9 `step` runs each | as `step` | 1600, and 102 of builds |
| faults `mirror_half`, `guard_ring_removed`, `mim_via_open` | | | 76 |

The `spec` group took 1564 s and the `faults` group 716 s of the 2280 s of `signoff run`.

A `step` run simulates 7.8 us of both blocks on their joined extracted netlists. Timed alone on one core with `rusage` (the run folders of `signoff sim signoff/frontend.toml step --corner tt` and `--corner ss_cold`, run again in ngspice with rusage while the CI of another clone ran on two other cores), the transients took 4.9 s of one core per simulated microsecond at tt and 4.4 s at ss, -40 C, and the whole run 40.1 s and 34.5 s. An earlier form of the deck, with a first run of 2 us, ran at about 3.1 s per microsecond at tt on an otherwise idle machine. `hall_bias` alone costs about 1.5 s per microsecond and `sc_lowpass` adds as much again, because every time point solves both blocks, whichever of them moves.

## The benches that are not built

The flatness, noise and psrr benches will hold both blocks like `step`. At 5 s of one core per simulated microsecond the records of the plan cost the following.

| Bench | Runs | Simulated time of a run | Core-minutes |
|---|---|---|---|
| `flatness`, nine corners | 9 | 60 us | 45 |
| `flatness`, Monte Carlo at 1.62 V | 40 | 40 us | 133 |
| `flatness`, MiM cap corners (stretch) | 2 | 60 us | 10 |
| `noise` and `psrr` at tt | 2 | 300 us | 50 |

The CI run above already uses 102 of the 120 core-minutes. The plan assumed 0.5 s per microsecond, ten times less than the extracted netlists cost, so its budget does not close. The flatness bench must therefore measure with far shorter records, for example by shooting from two runs of a few periods and sine bursts of a few periods at the highest frequencies, and the Monte Carlo run must be cheaper per sample than the nine-corner run. `signoff/pending` keeps `yardsizer:tool:ci_budget` until the flatness bench has been timed.

## What was cut to fit

The first run of `ih_clock`, `bias_loop` and `step`, which finds the resistance of the SC resistor as built, was 8 us, 8 us and 5 us long. It now takes 2 us, 2 us and 1 us, and corrects the mean current for the charge that goes into `CX` while `X` settles. The `step` bench makes its runs with `alter` of DC sources, without a `reset` that reloads the netlist (about 1 s each). `tests/run.tcl` runs the test files in two lanes. Together this took about 540 core-seconds off `ih_clock` and `bias_loop` (1545 core-seconds in the clean run of commit d6ebf3f on eight cores, which had the long first runs) and about 13 s of one core off each `step` run, and `make test` took 752 s against 931 s on two cores at commit 51fb09d, with more test files.
