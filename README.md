# yardsizer

yardsizer sizes the integrated front end of a Hall-plus-coil current sensor on SKY130 and proves its own numbers in ngspice and Magic. The front end is a summing switched-capacitor low-pass with its OTA (`sc_lowpass`) and a clock-referenced Hall bias (`hall_bias`). This release holds the tool's first steps and the OTA, sized from the tool's own gm/ID tables, laid out, extracted and measured over the corners. The two blocks around it are not built yet, and `signoff/pending` lists everything that is still open.

## Set-up

You need a machine with the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, and the sign-off command `signoff`. Two commands cover a fresh clone:

    make            # gm/ID tables, OTA sizing, netlists and layouts of the reference case
    make test       # the tool's tests, ending in a line 'N passed, N failed'

`.ci/run` installs what is missing, runs both, and then runs the sign-off on what it has just built.

## Sign-off

`signoff` is a tool that this project needs but does not contain. It judges what the project has built: DRC, LVS and parasitic extraction of each listed cell, every row of the specification on the extracted netlists over the corners, the goals and the planted faults. Run it from the project root after `make`:

    signoff run signoff/frontend.toml

Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, so the work is not finished. `SIGNOFF FAIL` and `SIGNOFF ERROR` mean that something is broken. `signoff/frontend.limits.toml` is an exact copy of the locked specification and must never be edited. The project's own rows and the cells, benches and faults are in `signoff/frontend.toml`.

While you work on one bench, `signoff sim signoff/frontend.toml ota_loop --schematic` runs it on the schematic at every corner and prints its figures.

## The tool

The tool is a Tcl program. Each step is a command, and the Makefile chains them.

| Command | What it does |
|---|---|
| `yardsizer gmid` | gm/ID tables of `nfet_01v8` and `pfet_01v8` from ngspice DC sweeps at the nine corners, in `build/gmid/` |
| `yardsizer size CASE` | sizes the OTA of `cases/CASE.tcl` from the tables and writes `build/CASE/sizes.json` |
| `yardsizer emit CASE` | fills `spice/ota.spice` with the sizes and writes the layout and bench parameter files |

`yardsizer gmid` runs at most `--jobs` ngspice processes at once (2 by default), each in its own folder with one thread.

### Sizing the OTA

The OTA is a two-stage Miller amplifier with an NMOS-input folded-cascode first stage and a common-source second stage. The inputs sit at `VREF` (0.9 V). The case file sets the bias current, the output load, the targets and, for each group of devices, the length, the finger width and the gm/ID at which it runs. `yardsizer size` takes the current density of each group from the typical table, rounds every device to whole fingers (mirrors share one unit, so every ratio is exact) and sizes the cascode gate diodes so that the current sources below the cascodes keep `cascode_margin` above their saturation voltage. It then sets the Miller capacitor so that the slowest corner crosses over at the target times `ugf_margin`, and the zero resistor (`res_xhigh_po_0p69`) at `zero_factor` times the value that cancels the second pole.

Each candidate (tail ratio, second-stage ratio, zero factor) is predicted at the nine corners, the two MiM corners and both supplies. The node voltages follow from the bias chain, so every device is looked up in the tables at its own current density, drain-source voltage and source-bulk voltage. The loop gain of a small-signal model of the phase-2 integrator is then swept for its crossover and phase. The model adds an estimate of junction capacitance per micron of drain width (`junction_per_um`) and of wiring capacitance on every inner node (`node_wiring`), because the schematic has neither. The cheapest candidate that meets every target with the case's margins is kept, and of equal currents the first zero factor in the list. When no candidate meets a target, the command fails and names the target, the best value that any candidate reached and where.

The command prints the operating point of every device at ss, -40 C and 1.62 V, with the tail's drain-source voltage.

| Target | Limit | Design margin in the sizing |
|---|---|---|
| DC gain `a0_db` | at least 86 dB | none |
| loop crossover `ugf_mhz` | at least 25 MHz | crossover set at 1.4 times the target at the slowest corner |
| phase margin `pm_deg` | at least 60 degrees | 4 degrees |
| tail drain-source voltage `tail_vds` | at least 0.15 V | 0.05 V |
| drain-source voltage above saturation `sat_margin` (signal-path devices) | at least 0.05 V | none |
| OTA supply current `current_ua` | at most 250 uA | none |

## Benches

Benches are plain ngspice decks under `benches/`. `signoff` supplies the models, the corner and the cells, and judges every line that a deck prints as `name = value`.

`ota_loop` places the OTA in the phase-2 configuration of the reference integrator (`Cf` in feedback, `Ch + Cc + Cs` from the virtual ground to `VREF`, 1 pF on the output) and measures the loop gain by voltage and current injection at the inverting input, combined as `T = (Tv*Ti - 1)/(Tv + Ti + 2)`. Three more copies of the OTA run open loop with the same load, each with its own supply and bias sources and held by a DC servo with `OUT` at `VREF`, `VREF - 0.3 V` or `VREF + 0.3 V`. A transient run then applies a 30 mV step with a 0.1 ns edge to the far plate of `Cin`, which moves `OUT` by about -3.3 mV, and records 2 us after it. That plate sits at `VREF` at DC and in the AC runs.

| Figure | Meaning |
|---|---|
| `a0_db` | DC gain of the OTA, from the voltage-injection run at 1 Hz |
| `ugf_mhz`, `pm_deg` | loop crossover and phase margin |
| `tail_vds` | drain-source voltage of the tail |
| `idd_ua` | VDD current of the OTA in the loop, without `IBIAS` |
| `a0_open_db` | DC gain of the open-loop copy at `OUT = VREF` |
| `a0_low_db`, `a0_high_db` | DC gain of the copies at `VREF - 0.3 V` and `VREF + 0.3 V` |
| `a0_swing_db` | the lesser of `a0_low_db` and `a0_high_db` |
| `settle_ns` | time from the step until `OUT` stays within 0.1% of its final change |

The final value of `OUT` is its mean over the last 100 ns of the record. `settle_ns` is left out when `OUT` has moved by less than 80% or more than 120% of the step times `Cin/Cf`, because an output that does not move lies within any band around its own final value. An OTA that is still moving at the end of the record reads close to 2000 ns.

`ota_offset` holds the OTA in the DC configuration of the integrator. Ideal resistors from `OUT` to `INN` and from `INN` to `VREF` set a noise gain of `cin/cs` (69 in the reference case), and `INP` sits at `VREF`. The bench prints `out_offset_v` (`OUT - VREF`) and `vos_mv`, which is `out_offset_v` over the gain in mV. A second operating point moves `INP` by 0.1 mV, and both figures are left out when `OUT` follows it by less than 90% of the gain, because an output at a rail reads as a smaller offset than the true one. The bench runs operating points only, so that it can run over the mismatch samples.

## Layout

`layout/ota.tcl` draws the OTA whole in Magic from `build/CASE/ota.params.tcl`. The input pair is interdigitated inside a closed, contacted p+ guard ring tied to `VSS`, and a second ring encloses the whole OTA. `layout/check_guard` checks both rings:

    layout/check_guard build/reference/ota.mag --cell ota --devices 'pair_*' --net VSS
    layout/check_guard build/reference/ota.mag --cell ota --devices '*' --net VSS

It ends in `guard ring: PASS` or `guard ring: FAIL` with the reason, and exits non-zero unless it passed.

## Repository

| Path | Contents |
|---|---|
| `yardsizer`, `lib/yardsizer/` | the tool |
| `cases/` | sizing inputs, `reference.tcl` first |
| `spice/` | netlist templates |
| `layout/` | Magic generators and the guard ring check |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | tool tests, test inputs in `tests/cases/`, fault patches in `tests/faults/` |
