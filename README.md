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
| `yardsizer gmid` | gm/ID tables of `nfet_01v8` and `pfet_01v8` at the finger widths of a case, from ngspice DC sweeps at the nine corners, in `build/gmid/` |
| `yardsizer size CASE` | sizes the OTA of `cases/CASE.tcl` from the tables and writes `build/CASE/sizes.json` |
| `yardsizer emit CASE` | fills `spice/ota.spice` with the sizes and writes the layout and bench parameter files |

`yardsizer gmid --case NAME` (`reference` by default) sweeps each device at every finger width that a role of the case gives it. Roles are read from `ota` and from any other block of the case that has a `roles` list. Each corner, device and width gets its own table, for example `build/gmid/tt/nfet_01v8_w2.tsv`, whose `# w:` line gives the width. The tables are per finger because a narrow finger carries less current per micron than a wide one at the same gm/ID (about 5 % less at 2 um and 11 % less at 1 um than at 5 um for an `nfet_01v8` of 0.5 um at a gm/ID of 12). The command runs at most `--jobs` ngspice processes at once (2 by default), each in its own folder with one thread.

### Sizing the OTA

The OTA is a two-stage Miller amplifier with an NMOS-input folded-cascode first stage and a common-source second stage. The inputs sit at `VREF` (0.9 V). The case file sets the bias current, the output load, the targets and, for each group of devices, the length, the finger width and the gm/ID at which it runs. `yardsizer size` takes the current density of each group from the typical table at its finger width, rounds every device to whole fingers (mirrors share one unit, so every ratio is exact) and sizes the cascode gate diodes so that the current sources below the cascodes keep `cascode_margin` above their saturation voltage. It then sets the Miller capacitor so that the slowest corner crosses over at the target times `ugf_margin`, and the zero resistor (`res_xhigh_po_0p69`) at `zero_factor` times the value that cancels the second pole.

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

`ota_loop` places the OTA in the phase-2 configuration of the reference integrator (`Cf` in feedback, `Ch + Cc + Cs` from the virtual ground to `VREF`, 1 pF on the output) and measures the loop gain by voltage and current injection at the inverting input, combined as `T = (Tv*Ti - 1)/(Tv + Ti + 2)`. It prints the DC gain of the OTA (`a0_db`, from the voltage-injection run at 1 Hz), the loop crossover (`ugf_mhz`), the phase margin (`pm_deg`), the tail's drain-source voltage (`tail_vds`) and the OTA's supply current (`idd_ua`). A second OTA in the same deck runs open loop with a DC servo, and `a0_check_db` is the difference between the two gains, which must stay within 0.5 dB.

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
