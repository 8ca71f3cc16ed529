# yardsizer

yardsizer sizes the integrated front end of a Hall-plus-coil current sensor on SKY130 and proves its own numbers in ngspice and Magic. The front end is a summing switched-capacitor low-pass with its OTA (`sc_lowpass`) and a clock-referenced Hall bias (`hall_bias`). This release holds the tool's first steps and the OTA, sized from the tool's own gm/ID tables, laid out, extracted and measured over the corners. It also holds the two-phase clock generator (`clockgen`) that both blocks will instantiate, laid out and measured in the same way (see `doc/clockgen.md`), the single-stage loop amplifier of `hall_bias` (`loop_amp`, see `doc/loop_amp.md`), the clock-referenced Hall bias itself (`hall_bias`, see `doc/hall_bias.md`), and the summing SC low-pass (`sc_lowpass`, see `doc/sc_lowpass.md`), each sized by the tool, laid out and measured on its extracted netlist. The flatness bench and its Monte Carlo run are not built yet, and the built `hall_bias` already fails the Monte Carlo yield row (see the Hall bias guide). `signoff/pending` lists everything that is still open.

## Set-up

You need a machine with the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, and the sign-off command `signoff`. Two commands cover a fresh clone:

    make            # gm/ID tables, OTA sizing, netlists and layouts of the reference case
    make test       # the tool's tests, ending in a line 'N passed, N failed'

`make test` builds what the tests read first, including the netlists that `signoff extract` takes from the OTA layout and from the `hall_bias` and `sc_lowpass` layouts (joined by `yardsizer merge`), because the predictions of the sizing and the Hall current are held against them. It runs the test files in `JOBS` parallel lanes (`make test JOBS=2`, one by default) and prints each file's output whole, with its time, when it ends.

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
| `yardsizer gmid` | gm/ID tables of `nfet_01v8`, `pfet_01v8`, `nfet_01v8_lvt` and `pfet_01v8_lvt` at the finger widths of a case, from ngspice DC sweeps at the nine corners, in `build/gmid/` |
| `yardsizer size CASE` | sizes the OTA, then `hall_bias` and the switches of `sc_lowpass` of `cases/CASE.tcl`, and writes `build/CASE/sizes.json` |
| `yardsizer emit CASE` | fills `spice/ota.spice` with the sizes and the dummy counts of the pair, fills `spice/clockgen.spice` and `spice/loop_amp.spice` from the `clockgen` and `loop_amp` blocks of the case, fills `spice/hall_bias.spice` from the `hall_bias` entry of `sizes.json` and `spice/sc_lowpass.spice` from the counts of the case and the `sc_lowpass` entry, and writes the layout and bench parameter files |
| `yardsizer merge IN OUT` | joins the parallel fingers of an extracted netlist into one instance each (same model, width, length, gate, bulk and pair of drain and source nets), keeping the junction areas and every capacitor |

`yardsizer gmid --case NAME` (`reference` by default) sweeps each device at every finger width that a role of the case gives it. Roles are read from `ota` and from any other block of the case that has a `roles` list. When the case has a `hall_bias` block, the pair, tail and bias widths of `loop_amp` are swept too, because the loop model of `hall_bias` looks them up. Each corner, device and width gets its own table, for example `build/gmid/tt/nfet_01v8_w2.tsv`, whose `# w:` line gives the width. The tables are per finger because a narrow finger carries less current per micron than a wide one at the same gm/ID (about 5 % less at 2 um and 11 % less at 1 um than at 5 um for an `nfet_01v8` of 0.5 um at a gm/ID of 12). The command runs at most `--jobs` ngspice processes at once (2 by default), each in its own folder with one thread. Every device is swept at 0.15, 0.25, 0.5, 1, 2 and 4 um, except `pfet_01v8_lvt`, whose model starts at 0.35 um (0.35 to 8 um), and `nfet_01v8_lvt`, which also has 8 um for the MOS capacitors.

### Sizing the OTA

The OTA is a two-stage Miller amplifier with an NMOS-input folded-cascode first stage and a common-source second stage. The inputs sit at `VREF` (0.9 V). The case file sets the bias current, the output load, the targets and, for each group of devices (a role), the length, the finger width and the gm/ID at which it runs. `yardsizer size` takes the current density of each role from the typical table at its finger width, rounds every device to whole fingers (mirrors share one unit, so every ratio is exact) and sizes the cascode gate diodes so that the current sources below the cascodes keep `cascode_margin` above their saturation voltage (a value for the PMOS and one for the NMOS side). It then sets the Miller capacitor so that the slowest corner crosses over at the target times `ugf_margin`, and the zero resistor (`res_xhigh_po_0p69`) at `zero_factor` times the value that cancels the second pole.

The input offset is sized first. Every matched pair adds its threshold mismatch to the input, weighted by its transconductance over that of the input pair (a cascode by the output conductance of the source below it). The threshold sigma of one finger comes from the kit's own mismatch term of each device, written out with its size factors and matching constant, and a device of m fingers has 1/sqrt(m) of it. The case's `offset choices` list the lengths and gm/ID values that the input pair, the PMOS current sources and the NMOS mirror may take. The command predicts the offset of every combination at tt and the low supply and tries those that meet the offset target, least gate area first, until one meets every target. It prints the prediction of every pair:

    input offset sigma at tt, 1.62 V (Pelgrom, kit matching constants, one draw per finger)
      pair       sigma_mv   weight   input_mv
      M1/M2         0.447    1.000      0.447
      ...

Each candidate (offset choice, tail ratio, second-stage ratio, zero factor) is predicted at the nine corners, the two MiM corners and both supplies. The node voltages follow from the bias chain, so every device is looked up in the tables at its own current density, drain-source voltage and source-bulk voltage. The loop gain of a small-signal model of the phase-2 integrator is then swept for its crossover and phase. The model adds estimates of junction capacitance per micron of drawn drain width (`junction_per_um`, with fingers sharing their drain columns in pairs), of overlap capacitance per micron of gate width (`overlap_per_um`) and of wiring capacitance on every inner node (`node_wiring`), because the schematic has none of them. The reference case sets `node_wiring` to 50 fF, close to the 27 fF to 70 fF that Magic extracts on the inner nodes of its layout. The cheapest candidate that meets every target with the case's margins is kept. When no candidate meets a target, the command fails and names the target, the best value that any candidate reached and where, and for the PMOS overdrive and the saturation margin also the device.

The command prints the operating point of every device at ss, -40 C and 1.62 V, with each device's gate overdrive (`vov`, `vgs - vth`) and the tail's drain-source voltage.

| Target | Limit of the row | Target in the reference case |
|---|---|---|
| DC gain `a0_db` | at least 86 dB | 86 dB |
| loop crossover `ugf_mhz` | at least 25 MHz | crossover set at 1.4 times the target at the slowest corner |
| phase margin `pm_deg` | at least 60 degrees | 50 degrees, see below |
| tail drain-source voltage `tail_vds` | at least 0.15 V | 0.2 V |
| drain-source voltage above saturation `sat_margin` (signal path and the bias sinks MB2, MB3, MB5) | | 0.05 V |
| OTA supply current `current_ua` | at most 250 uA | 250 uA |
| least PMOS gate overdrive `pfet_overdrive` | | 0.1 V, where the kit's `pfet_01v8` model holds |
| input offset sigma `offset_mv` | 0.3 V at `OUT` in every sample, about 1.2 mV at the input | 1.1 mV |

The phase-margin target of the reference case is 50 degrees, below the 60 degrees of the `ota_pm` row, because no sizing that meets the offset target reaches 60 degrees on the extracted layout (see `doc/ota.md`). The row stays open in `signoff/pending` with its best figure.

### Sizing the Hall bias

`hall_bias` is sized after the OTA, from the `hall_bias` block of the case. The topology is fixed by `spice/hall_bias.spice`. The result is written into the `hall_bias` entry of `sizes.json` (sizes of every role, resistor lengths, `k` of each clock at tt and the predictions). `yardsizer emit` fills the netlist from that entry and writes `k_fast` and `k_slow` into `build/CASE/hall_bias.param`, where the `ih_clock` bench takes them for its operating point. The steps are as follows:

1. The mirror unit (`MR`, and `MB` and the 38 units of `MO`) is given whole fingers at the role's gm/ID and finger width for `Cr*VREF*fclk` at 8 MHz. Each length in the role's `l` list is tried, least gate area first, until the 3-sigma error of the Hall mirror's ratio meets `ratio_pct` at tt and 1.62 V at the case's clock, where the yield row of the specification runs. The command prints the error at the slower clock too, which is larger because half the current raises the gm/ID (2.97% against 2.29% at 8 MHz in the reference case). The error is 3 x gm/ID x the kit's threshold sigma of one finger (`vth_sigma`) x sqrt(1/m + 1/(38 m)). The cascode unit gets its fingers in the same way.
2. The cascode gate diode `MPD` and its resistor `RPC` are chosen so that the least `VSD - vdsat` of `MR`, `MRC`, `MO`, `MOC`, `MB` and `MBC` is as large as possible at 1.62 V, every corner and both clocks. `X` sits at `VREF`, `IHALL` at `Ih` times the plate resistance and `IBIAS` at `ibias_load`. The least value must meet `headroom`, and the command names the device and corner when it does not.
3. The switches are sized from an ngspice run of one finger of each switch, on and with 20 mV across it at the level it passes when the packet settles (`VREF` for the transmission gate, `VSS` for the bottom switch). The run is made once for each corner in `build/switches/` and is reused while its deck is unchanged. The least gate area is chosen at which half a period at 8 MHz holds `settle_taus` time constants of the series resistance (top gate and bottom switch) and `Cr` at the MiM high corner, at ss, -40 C and 1.62 V.
4. `CX` gets the fewest fingers for which `Cr` at the MiM high corner over `CX` meets `cr_cx` at every corner. The capacitance of a MOS capacitor is the table's `cgg` at the finger's length with the gate at `VREF` for `CX` and at `G` for `CG` and `CF`. The tables start at a drain-source voltage of 0.1 V, which stands for the capacitor's 0 V.
5. `CG` gets the fewest fingers that meet `gm_cg` and `pm_deg` at every point, and `RF` the shortest length that attenuates the clock ripple at `G` by `ripple_db` at each clock. The capacitance at `GF` is `CF` of the role's `m` and the gates of the 39 units of the output branches, which are about 35 pF against 2 pF of `CF`. A filter sized on `CF` alone came out 20 times longer, with a time constant of about 20 us, and the Hall current then trailed the loop by that much at start-up.

The loop gain is `T(s) = gm_a/(s*C_G) * A/(1 + s/wp)`. `C_G` is `CG` with the gate of `MR`, `A` is the gm/ID of `MR` times `k*VREF`, and `wp` is `Cr*fclk/CX`. The phase margin is 90 degrees less `atan(wc/wp)` and less the delay of half a period at the crossover `wc`. `gm_a` of `loop_amp` is `2/(RD + 2/gm1)`, where `gm1` comes from the tables at the tail current that its own bias (`RB`, `RN` and `MBN`) sets. This reads about 5% above the extracted `loop_amp` figures (0.263 uS against 0.250 uS at tt, see `doc/loop_amp.md`), which errs on the safe side for both loop targets.

`k` is the reference current over `Cr*VREF*fclk`. It follows from the sawtooth at `X`. When the top plate connects, `X` shares with `Cr` through the switches with the time constant `tau` of their series resistance and `Cr` in series with `CX`. `X` then ramps at `Iref/(CX+Cr)` while the top plate is on it and at `Iref/CX` after that. `Cr` leaves with the voltage across it when the top switch opens on `P2A`, which is half a period less the gap and the advance after it closed. The loop holds the mean of `X` at `VREF` plus the amplifier's systematic offset and the change of `G` from its balance level over the amplifier's gain. The gap and the advance are taken at the middle of the case's range, and the command also prints `k` at both ends of it.

The predictions cover the nine corners and the two MiM corners, both supplies and both clocks. Note that `res_xhigh_po` is taken without a temperature coefficient. The kit's model gives its body one (about -0.25% per degree), but ngspice applies none, because the model sets the resistance of the body by an expression, and the sign-off runs in ngspice.

| Key of `hall_bias` | Meaning |
|---|---|
| `clocks` | the clock frequencies of the `ih_clock` bench in Hz, the fast one first |
| `ibias_load` | voltage on `IBIAS` in the benches |
| `cr_array` | columns and rows of the MiM array of `Cr` |
| `mirror_lines` | lines that the layout folds the mirror's bottom devices into, each with two dummy fingers at either end |
| `phases` | least and greatest gap and advance of `clockgen` in ns, from its sign-off figures |
| `amplifier` | least DC gain of `loop_amp` (V/V), its systematic offset in V and the level of `G` below `VDD` at which its inputs balance, in V |
| `targets`, `margins` | the targets below, and the margins that raise a lower target or lower an upper one |
| `roles` | device, length, finger width of `mirror`, `casc`, `cbias`, `cx`, `cg` and `cf`; `l` of `mirror` lists the lengths to try, `mirror` and `casc` give the gm/ID at 8 MHz and tt, and `cf` gives its finger count `m` |
| `switches` | device, length and finger width of `swn` and `swp` (the transmission gates) and `swg` (the phase-2 bottom switch) |

| Target | Meaning | Reference case |
|---|---|---|
| `ratio_pct` | 3-sigma ratio error of the Hall mirror in %, at most | 2.5, margin 0.2 |
| `headroom` | least `VSD - vdsat` of the mirror and cascode devices in V, at least | 0.05 |
| `cr_cx` | `Cr` at the MiM high corner over `CX`, at most | 0.1 |
| `gm_cg` | `gm_a/C_G` in 1/s, at most | 2e4, margin 1e3 |
| `pm_deg` | phase margin of the loop in degrees, at least | 60, margin 2 |
| `ripple_db` | attenuation of the clock ripple from `G` to the output gates in dB, at least | 30 |
| `settle_taus` | half a period at 8 MHz over the series switch resistance times `Cr`, at least | 8 |

When a target cannot be met, the command fails and names the target, the best value reached and where, and for `headroom` the device.

The reference case gives the sizes below (`yardsizer size reference` on the tables of this release). The mirror and cascode are one unit. The Hall branch has 38 of them.

| Role | Size |
|---|---|
| `mirror` | 11 fingers of 6 um x 8 um |
| `casc` | 3 fingers of 5 um x 0.5 um |
| `cbias` | 1 finger of 1 um x 4 um, `RPC` 77.58 um |
| `swn`, `swp`, `swg` | 1 x 4/0.15, 2 x 4/0.35, 1 x 2/0.15 |
| `cx`, `cg`, `cf` | 36, 35 and 4 fingers of 8 um x 8 um, `RF` 105.64 um |

The same run predicts the figures below at 1.8 V.

| Corner | Clock | `Iref` | `Ih` | `k` | Crossover | Phase margin |
|---|---|---|---|---|---|---|
| tt | 8 MHz | 10.096 uA | 383.67 uA | 0.99295 | 15.4 kHz | 81.5 deg |
| tt | 4 MHz | 5.070 uA | 192.65 uA | 0.99717 | 19.0 kHz | 69.5 deg |
| ss, -40 C | 8 MHz | 10.073 uA | 382.76 uA | 0.99062 | 19.4 kHz | 79.2 deg |
| ss, -40 C | 4 MHz | 5.058 uA | 192.21 uA | 0.99491 | 23.6 kHz | 65.1 deg |
| ff, 125 C | 8 MHz | 10.120 uA | 384.57 uA | 0.99529 | 12.4 kHz | 83.1 deg |
| ff, 125 C | 4 MHz | 5.083 uA | 193.14 uA | 0.99971 | 15.6 kHz | 73.1 deg |
| tt_caplow | 4 MHz | 4.312 uA | 163.86 uA | 0.99816 | 22.5 kHz | 62.6 deg |

The least phase margin is 62.4 degrees at tt_caplow, 4 MHz and 1.62 V, and the least headroom is 0.087 V in `MRC` at ff, 125 C and 4 MHz. The mirror needs 8 um because the ratio error at 4 MHz, where its gm/ID is higher, is 2.96% at 4 um.

### Sizing the SC low-pass

`sc_lowpass` takes its capacitor counts from `counts` of the case, so the sizing counts only the switch units. A unit of the top-plate switches is one finger of `swp` alone, and a unit of every bottom-plate switch is one finger of `swn` and one of `swp` in a transmission gate. The command runs one finger of each device at every level that a switch passes at ss, -40 C and both supplies (`build/switches/sc_lowpass/`) and takes the least total of units whose settling time constant is at most a phase over `phase_taus`, and of equal totals the fewest top-plate units. The time constant is the top-plate resistance times `Ch + Cc + Cs` plus each bottom-plate resistance times its capacitor, with the capacitors at the MiM high corner. The SC low-pass guide gives the reference case's result.

| Key of `sc_lowpass` | Meaning |
|---|---|
| `array` | columns and rows of the MiM array; the spare places and one ring around the array are dummies |
| `tie` | length `l` in um and `count` of the `res_xhigh_po_0p35` resistors in parallel that tie `COILN` to `VREF` |
| `swings` | swing in V of the coil (`coil`) and of `OUT` (`out`) about `VREF`, which set the levels of their switches |
| `targets` | `phase_taus`, time constants in a phase, and `gap`, the greatest gap of `clockgen` in ns, which the phase (half a period) loses |
| `switches` | device, length and finger width of `swn` and `swp` |

## Benches

Benches are plain ngspice decks under `benches/`. `signoff` supplies the models, the corner and the cells, and judges every line that a deck prints as `name = value`. The OTA benches place it in the phase-2 configuration of the reference integrator (`Cf` in feedback, `Ch + Cc + Cs` from the virtual ground to `VREF`, 1 pF on the output), or in its DC configuration.

| Bench | Figure | Meaning |
|---|---|---|
| `ota_loop` | `a0_db` | DC gain of the OTA, from the voltage-injection run at 1 Hz |
| | `ugf_mhz`, `pm_deg` | loop crossover and phase margin, by voltage and current injection at the inverting input, combined as `T = (Tv*Ti - 1)/(Tv + Ti + 2)` |
| | `tail_vds` | drain-source voltage of the tail |
| | `idd_ua` | VDD current of the OTA, without `IBIAS` |
| `ota_gain` | `a0_low_db`, `a0_mid_db`, `a0_high_db` | DC gain at 1 Hz with `OUT` at `VREF - 0.3 V`, `VREF` and `VREF + 0.3 V` |
| | `a0_swing_db` | the lesser of `a0_low_db` and `a0_high_db` |
| `ota_settle` | `settle_ns` | time from a charge step until `OUT` stays within 0.1% of its final change |
| `ota_offset` | `out_offset_v`, `vos_mv` | `OUT - VREF` in the DC configuration, and the same over the noise gain in mV |
| `phases` | `gap_min_ns`, `gap_max_ns` | least and greatest non-overlap gap of `clockgen` between `P1` and `P2`, both ways, at 8 MHz and 4 MHz |
| | `advance_min_ns` | least time by which `P1A` and `P2A` fall before `P1` and `P2` |
| `loop_amp` | `gm_us`, `gm_cg_per_s` | transconductance of `loop_amp` into `G` held at `VDD - 0.75 V`, and the same over `cg` (15 pF) |
| | `a0_db` | least DC gain from the inputs to `G` with `G` held by a servo at `VDD - 1.1 V`, `VDD - 0.75 V` and `VDD - 0.4 V` |
| | `isource_ua`, `isink_ua`, `imax_ua` | current into and out of `G` for an input step of `step` (0.9 V) both ways, and the lesser of the two |
| | `idd_ua` | VDD current of `loop_amp` |
| `step` | `fc_hz`, `fc_err_pct` | pole of `sc_lowpass` from the decay of two runs without a field, and its error against `fclk*Cs/(2*pi*Cf)` |
| | `sensitivity_v_per_t`, `sensitivity_err_pct` | settled change of `OUT` over a Hall-only field step, with its sign, and its error against `Gh*Si*Ih` |
| | `polarity` | `OUT` two periods after a combined field step over its settled change |
| | `out_fixed_mv` | fixed point of `OUT` against `VREF` without a field, from the two runs without a field |
| `coil_tone` | `cap_loss_db` | coil gain of `sc_lowpass` at 1 MHz with 3 pF of coil capacitance against 0.2 pF |
| `kickback` | `residue_uv` | largest part of the drop across a Hall or coil terminal's source impedance, where its sampling switch opens, that follows the signal |
| | `offset_uv`, `kick_mv`, `edge_mv` | the part that does not follow the signal, the largest drop at any time, and the drop at the switch's own edge |

`ota_gain` moves `OUT` with a DC current into the virtual ground, which flows through the 1 TOhm DC path of the integrator, and checks with an operating point that `OUT` sits within 10 mV of each level. `a0_swing_db` is left out when a level is not reached.

`ota_settle` applies a 30 mV step with a 0.1 ns edge to the far plate of `Cin`, which moves `OUT` by about -3.3 mV, and records 500 ns after it. The final value of `OUT` is its mean over the last 100 ns. `settle_ns` is left out when `OUT` has moved by less than 80% or more than 120% of the step times `Cin/Cf`, because an output that does not move lies within any band around its own final value. An OTA that is still moving at the end of the record reads close to 500 ns.

`ota_offset` holds the OTA in the DC configuration of the integrator. Ideal resistors from `OUT` to `INN` and from `INN` to `VREF` set a noise gain of `cin/cs` (69 in the reference case), and `INP` sits at `VREF`. A second operating point moves `INP` by 0.1 mV, and both figures are left out when `OUT` follows it by less than 90% of the gain, because an output at a rail reads as a smaller offset than the true one. The bench runs operating points only, so that it can run over the mismatch samples.

The `hall_bias` benches and the three `sc_lowpass` benches are described in the Hall bias guide and the SC low-pass guide. Every bench states its relative tolerance and largest step, and the CI time guide gives the run at a tighter tolerance that shows each one converged. `tclsh benches/converge.tcl BENCH TAG --reltol 1e-4 --step 1n` repeats such a run at tt on a copy of the benches, and `make top-switch-study` compares the top-plate switches of `sc_lowpass` with the transmission gates they replaced.

`phases` loads every output of `clockgen` with `cload` from `build/CASE/clockgen.param` (100 fF in the reference case) and prints no figure when an edge is missing or the phases overlap.

`pair_lod` finds the input offset of the pair alone at the inputs' common mode, with an ideal tail of twice the pair current and both drains held at 1.5 V. It sweeps `INN` against `INP` and prints the difference at which the two drain currents are equal, for the pair as drawn (`offset_dummies_mv`) and for the same pair without dummies (`offset_bare_mv`). `layout/pair_fingers.tcl` writes the pair for it, one device for every finger, with the distances from the gate edges to the ends of its diffusion (`sa`, `sb`, in um like `w` and `l`) taken from the rows that the layout draws. `make` writes it to `build/CASE/pair_fingers.spice`. This bench is not part of the sign-off, and `tests/layout.test` runs it at tt and 27 C.

## Layout

`layout/ota.tcl` draws the OTA in Magic from `build/CASE/ota.params.tcl`, with every device and the Miller capacitor (`ota_cc`) in a subcell of its own. `layout/plan.tcl` holds the part that needs no Magic: the finger strips, the split into lines and the choice of line width. `yardsizer emit` and `layout/pair_fingers.tcl` run it too, so the schematic and the finger netlist follow the rows that the layout draws. The input pair is interdigitated inside a closed, contacted p+ guard ring tied to `VSS`, and a second ring encloses the whole OTA. `layout/check_guard` checks both rings, and `make check-guard` runs it as follows:

    layout/check_guard build/reference/ota.mag --cell ota --devices 'pair_*' --net VSS --alone
    layout/check_guard build/reference/ota.mag --cell ota --devices '*' --net VSS

| Option | Default | Meaning |
|---|---|---|
| `--cell NAME` | `ota` | cell to check, read from `NAME.mag` beside the layout |
| `--devices PATTERN` | `pair_*` | instances that the ring must enclose |
| `--net NAME` | `VSS` | net that the ring must be on |
| `--max-gap UM` | 2 | longest stretch of a ring side without contacts, in um |
| `--alone` | off | the ring must hold no other device instance |

The check flattens a copy of the cell in Magic and reads its p-tap back. The device box is the bounding box of the matching instances that hold a device layer. The check passes when one tap ring around the device box meets every rule in the table, and the cell itself paints no device. It ends in `guard ring: PASS` or in `guard ring: FAIL` with the reason, and exits non-zero unless it passed. When no ring passes, the fault of the innermost ring is reported.

| Rule | Message on failure |
|---|---|
| The tap closes around the device box. A tap that meets only at a corner point, or an L- or U-shaped tap, is open. | `ring around pair_* is open` or `no ring around pair_*` |
| With `--alone`, the ring holds no other device instance. | `no ring around pair_* alone` |
| Each of the four sides of the ring has contacts. | `ring has no contacts on its top side` |
| No stretch of a side without contacts that reaches along the device box is longer than `--max-gap`. | `ring has a 4.120 um contact gap on its left side, over the 2.000 um limit` |
| The ring's net carries the `--net` label and no other top-level label. | `ring is on VDD, not VSS alone` or `ring carries no label, not VSS` |
| The ring's net holds every top-level `--net` label of the cell. | `ring net holds 1 of the 2 VSS labels` |
| The checked cell paints no device layer itself. | `device layer nmos painted flat in cell ota` |

A contact belongs to a side when it lies wholly beyond that edge of the device box, so a contact in a corner of the ring counts for both sides that meet there. The gap along a side is measured over the ring's outline, from contact to contact or to the end of the side, and only stretches that reach past the box's edge count. The default of 2 um keeps every point of a side within 1 um of a contact.

The label rule catches a ring whose connection to the supply is cut and whose metal carries a `VSS` label of its own. The flat-device rule is needed because the device box is built from instances only, so a transistor, resistor, diode, varactor, bipolar or MiM capacitor painted straight into the cell would be left out. Device layers are the Magic layers that the sky130A extraction turns into devices. The rule is judged last, so a layout with a broken ring reports the ring.

The check also fails when it cannot reach a verdict: a missing or unreadable layout, a line of the layout it cannot parse, a missing Magic or kit set-up, or Magic stopping without a verdict.

Every row of the pair ends in two dummy fingers on each side, on the same diffusion and with the size of M1. Their gates are on `VSS` and their outer columns on `TAIL`, so they carry no current. They keep the stress of the diffusion ends away from the pair, whose end fingers would otherwise have a threshold about 16 mV higher than the inner ones. The sign-off LVS drops only dummies whose drain, gate and source are all on one net, so the schematic holds them (`XMD` between `TAIL` and `TAIL`). A row with an odd finger count per side ends on drains, and its inner dummies then sit between `F1` or `F2` and `TAIL` (`XMDA`, `XMDB`). `yardsizer emit` counts each kind from the plan and leaves out a line whose count is 0. `layout/check_dummies` extracts the layout flat and counts the transistors with their gates on `VSS` at both ends of every row:

    layout/check_dummies build/reference/ota.mag --cell ota --devices 'pair_*' --count 2 --gate VSS

It ends in `dummies: PASS` or `dummies: FAIL` with the reason, and exits non-zero unless it passed. With `--list FILE` it judges a listing in the format that it reads from Magic instead.

Every diffusion must lie within 15 um of a tap of the other type (LU.2, LU.3). The rings cover the lines near them, and a wide column leaves the middle of the other lines too far from the rings at its sides. The generator then draws a contacted tap bar across the column under such a line (p+ on `VSS` under n lines and the pair, n+ on `VDD` in the well), so that no diffusion is more than 14.5 um from a tap.

`layout/clockgen.tcl` draws `clockgen` from `build/CASE/clockgen.params.tcl`, one subcell for each transistor, inside one p+ ring on `VSS`, and `make check-guard` checks that ring too. `layout/loop_amp.tcl` draws `loop_amp` in the same way from `build/CASE/loop_amp.params.tcl`, with its four resistors from the kit's generator in a row under the transistors, and `make check-guard` checks its ring as well.

`layout/sc_lowpass.tcl` draws `sc_lowpass` from `build/CASE/sc_lowpass.params.tcl`, with its MiM array in common centroid and the instances of `clockgen` and `ota`, and writes the centroid of each capacitor to `build/CASE/sc_lowpass.centroid`. The SC low-pass guide describes the arrangement, and `make check-guard` checks its ring.

## Repository

| Path | Contents |
|---|---|
| `yardsizer`, `lib/yardsizer/` | the tool |
| `cases/` | sizing inputs, `reference.tcl` first |
| `spice/` | netlist templates |
| `layout/` | Magic generators, the layout plan, the guard ring and dummy checks, the pair's finger netlist |
| `benches/` | ngspice decks, their includes, the fits of `step` and `coil_tone`, and the tolerance and top-plate switch studies |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | a guide for each cell, the CI time of each bench, and the design review table |
| `tests/` | tool tests, test inputs in `tests/cases/`, fault patches in `tests/faults/` |
