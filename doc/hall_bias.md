# Hall bias

`hall_bias` drives the Hall plate with a current that is set by a switched-capacitor resistor and the clock, so the plate current scales with the clock exactly as the pole of `sc_lowpass` does. It also sources the bias current of the OTA in `sc_lowpass` from the same mirror. The netlist is `spice/hall_bias.spice`, which `yardsizer emit` fills from the `hall_bias` entry that `yardsizer size` writes into `build/CASE/sizes.json`. The layout comes from `layout/hall_bias.tcl`.

## Circuit

A cascoded PMOS mirror of low-threshold devices (`pfet_01v8_lvt`) feeds node `X`, which holds the MOS capacitor `CX` to `VSS`. The reference unit `MR` and its cascode `MRC` carry `Iref` into `X`. The SC resistor `Cr` (41 units of the 4 um MiM unit, 1.412 pF) has both plates at `VREF` in phase 1. In phase 2 its top plate is on `X` and its bottom plate on `VSS`, so it takes the charge `Cr*X` from `X` in every period. The top plate swings only between `VREF` and `X`, and the bottom plate is driven by its switches from `VREF` and `VSS`, so neither plate's parasitic capacitance adds to `Cr`. The top-plate switches are transmission gates of `nfet_01v8_lvt` and `pfet_01v8_lvt` on the advanced phases `P1A` and `P2A` of the `clockgen` instance, so the packet is fixed before the bottom plate is released. The bottom plate goes to `VREF` through a low-threshold transmission gate on `P1` and to `VSS` through an `nfet_01v8` on `P2`.

`loop_amp` compares `X` on its non-inverting input with `VREF` and integrates the difference onto the gate capacitor `CG` at `G`, the gate of `MR`. A rise of `X` raises `G` and lowers the current into `X`, so the feedback is negative. The mean of `X` over a period is held at `VREF` plus the input offset of `loop_amp`, and the reference current is `Iref = k*Cr*VREF*fclk` with that offset added to `VREF`. The random part of the offset is large, because `RD` refers the current mismatch of the amplifier's sub-microampere branches to its input, so `Ih` fails the Monte Carlo yield row of the specification (see `signoff/pending`). `k` is a little below one, because the packet is taken at the instant the top switch opens, when the sawtooth at `X` is below its mean.

The output branches see `G` through the filter `RF` and `CF`, which takes the clock ripple off their gates. `RF` is short, so the filter's pole (about 60 kHz) lies well above the loop's crossover, and the output gates add their capacitance to `G` rather than a phase lag. The Hall branch (`MO`, `MOC`, 38 units) sources `Ih = 38*Iref` into `IHALL`, and a one-unit branch (`MB`, `MBC`) sources `IBIAS` into the OTA. Most of the filter's capacitance is the gate capacitance of the 39 output units (about 35 pF), and `CF` adds 2 pF. The cascode gate `VPC` is a diode-connected `pfet_01v8_lvt` (`MPD`) fed from `VSS` through `RPC`, so it follows the threshold of the mirror. Every mirror line of the layout has two dummy fingers at each end, with every terminal on `VDD` (`XMDM` in the netlist).

Standard-threshold PMOS devices were not usable for the mirror. At ss, -40 C and 1.62 V a `pfet_01v8` needs 1.29 V of source-gate voltage at 10 uA for 20/2 um, which puts `G` at 0.33 V, where `loop_amp` has lost its gain (14 dB at `VDD - 1.35 V`). The low-threshold device needs 0.85 V there, which keeps `G` between `VDD - 0.9 V` and `VDD - 0.4 V` at every corner, inside the range over which `loop_amp` is measured. The low-threshold device has a larger mismatch constant (3.4 mV for 6 x 2 um against 1.9 mV), so the mirror unit is longer (6 um x 4 um, five fingers). Its predicted 3-sigma ratio error is 2.29% at 8 MHz, within the 2.5% of the flatness budget, but 2.97% at 4 MHz, where half the current raises the gm/ID. The 8 um length would meet it at both clocks with four times the gate area and the capacitance at `G`, and the miss stays on `signoff/pending`.

`loop_amp` has a bias of its own from a resistor to `VDD`, so the loop has no stable state without current: with `X` discharged, the amplifier pulls `G` down and the reference device turns on. No start-up path is needed, and the fault `startup_removed` of the plan has nothing to remove. Without a clock no packet is taken, `X` rises above `VREF` and the loop turns the mirror off. It resumes when the clock starts.

The plan asks for a clamp on `G` just beyond the mirror's off point. It is not built. A PMOS clamp with its gate on `VPC` conducted at ff and 125 C in normal operation, because the mirror's gate overdrive there is only 0.16 V, and it pulled `X` 0.13 V high. Without a clamp, `G` rises to `VDD - 0.04 V` while the clock is absent, about 0.35 V beyond the off point, and the late-clock start-up includes the time that `G` takes to come back, about 20 us at tt (a probe of the `startup` bench at tt on the joined extracted netlist, not kept). The clamp stays on `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `VDD`, `VSS` | supply | 1.8 V (1.62 V at the low supply) and ground |
| `CLK` | input | 50% clock, 8 MHz nominal, the same clock as `sc_lowpass` |
| `VREF` | input | 0.9 V, the reference of the SC resistor |
| `IHALL` | output | Hall plate current, about 384 uA at 8 MHz |
| `IBIAS` | output | bias current sourced into the OTA of `sc_lowpass`, about 10.1 uA at 8 MHz |

The port order of the subcircuit and the layout is `VDD VSS CLK VREF IHALL IBIAS`.

## Loop

The loop gain is

    T(s) = gm_a/(s*CG) * gm_p*Rsc/(1 + s*Rsc*CX),   Rsc = 1/(Cr*fclk)

where `gm_a` is the transconductance of `loop_amp` and `gm_p` that of `MR`. Because `Iref*Rsc` is `k*VREF`, the gain `gm_p*Rsc` is the gm/ID of `MR` times `k*VREF`, 6 to 8 in this design. The pole at `X` is `fclk*Cr/CX` in rad/s, with `Cr/CX` of 0.084 at tt (0.099 at ss, 125 C with `Cr` at the MiM high corner), which is 107 kHz at 8 MHz and 53 kHz at 4 MHz.

`CG` is the capacitance at `G`. The filter resistor `RF` (72 kOhm) is short against the loop's time scale, so `G` carries the gates of the 39 output units and `CF` (about 37 pF) as well as the gate of `MR` and the MOS capacitor `CG` itself, which is a single finger of 8 um x 8 um. With `gm_a` of 0.25 uS at tt and 0.29 uS at the low R corner, `gm_a/CG` stays at or below 1.44e4 /s. `RF` is the shortest that attenuates the clock ripple from `G` to `GF` by 30 dB at both clocks.

`yardsizer size` evaluates this equation at every corner, both supplies and both clocks, less the delay of half a clock period at the crossover. The slower clock is the binding case. The prediction at tt and 1.8 V is a crossover of 11.0 kHz and 83.9 degrees of phase margin at 8 MHz, and 15.9 kHz and 72.7 degrees at 4 MHz. The least margin is 65.7 degrees at `tt_caplow`, 4 MHz and 1.8 V.

## Testbenches

Every testbench holds the real `hall_bias`, loads `IHALL` with the plate as a 2 kOhm resistor to `VSS` and holds `IBIAS` at 0.8 V, the gate voltage of the OTA's bias diode. `build/CASE/hall_bias.param` gives `Cr`, the mirror ratio, the two clocks, `k` of each clock from the sizing and the plate. The benches run with a relative tolerance of 5e-3 and steps of at most 20 ns. At tt, runs of `ih_clock`, `bias_loop` and `startup` at 1e-4 with steps of at most 1 ns read every figure within a tenth of its margin of the bench's own, at four to eight times the cost (the tolerance table of the CI time guide), and the mean Hall current moved by 0.03% to 0.07% in `extracted-ih-without-coupling`.

`ih_clock` and `bias_loop` run one `hall_bias` at 8 MHz and one at 4 MHz, each from its own supply, and share `benches/hall_bias_pair.inc`. Their operating point takes the SC resistor as a resistor between `X` and `VSS`, which a switch takes out 1 ns into a transient. A first run of 2 us starts from the nominal `1/(k*Cr*fclk)` and measures the mean resistance of each SC resistor as built over its last microsecond: the mean of `X` over the current that the SC resistor takes, which is the mirror's reference current less the current that charges `CX` while `X` settles from the operating point (`CX` times the slope of `X` between the two halves of that microsecond, with `CX` at tt from the sizing, 16.9 pF, in `build/CASE/hall_bias.param`). A first run of 8 us without that correction did the same job before, at four times the cost. After the change, `.ci/run` on a clean clone at commit d61201a read a worst `dev_pct` of 0.65% at 1.8 V and 0.78% at 1.62 V (0.57% and 0.71% before it) and `ih_err_8m_pct` of 4.80% to 5.44% (4.98% to 5.63% before), so the shorter run leaves the loop about 0.1% to 0.2% short of where the long one did. The operating point is then solved again with that resistance, and `G`, `X` and the filter node `GF` are stored and set with `.ic` for the record. The first run is needed because the extracted `Cr` is 5.7% larger than the nominal one (see below), and the loop would take several of its time constants to make up the difference.

| Bench | What it does | Figures |
|---|---|---|
| `ih_clock` | a record of 10 us after the stored operating point; means over whole clock periods of the last 2 us, and of the 2 us before them | `ih_8m_ua`, `ih_4m_ua`, `dev_pct` (`Ih/fclk` at 4 MHz against 8 MHz), `ih_err_8m_pct` and `ih_err_4m_pct` (against `M*k*Cr*VREF*fclk`), `ibias_8m_ua`, `ibias_4m_ua` and their errors, `ratio_err_8m_pct` and `ratio_err_4m_pct` (`IHALL` over 38 times `IBIAS`), `k_8m` and `k_4m` (`IHALL` over `M*Cr*VREF*fclk`), `idd_8m_ua` and `idd_4m_ua` (supply current less `IHALL` and `IBIAS`), `drift_8m_pct` and `drift_4m_pct` |
| `bias_loop` | a current step of 10% of `Iref` into `X`, 4 us into a record of 72 us, with `G` sampled at the start of every clock period | `overshoot_8m_pct`, `overshoot_4m_pct`, `settle_8m_us`, `settle_4m_us` (from the step until the samples stay within 2% of the change) and `settle_us`, the later of the two |
| `startup` | no stored values: `VDD` and `VREF` ramp in 10 us with every node discharged; one instance is clocked from the start and the other from 80 us, when `VDD` is up and its mirror has turned off | `t_settle_us` (from the start of the ramp) and `t_settle_late_us` (from the late clock's start), until the mean of `IHALL` over each period stays within 1% of its final value; `ih_before_late_ua` |

Each bench prints no figure when its result cannot be trusted. `ih_clock` refuses a record whose mean Hall current still moves by more than 0.25% between its two windows. `bias_loop` refuses a step that does not move `G`, and a record whose last ten samples lie more than 1% of the change from the ten before them. `startup` refuses a record that ends with no Hall current, or whose mean over the last 2 us lies more than 0.5% from the mean over 2 us that end 20 us earlier, a settling time within the last 4 us, and a late case whose mirror still carries 1% of the final current when the clock starts. `tests/hall_bias_bench.test` runs the three decks on behavioural stand-ins of the cell whose answers follow in closed form, including a pulse train whose mean equals `M*k*Cr*VREF*fclk`, which `ih_clock` reads within 0.02%.

## Extraction

Magic's netlist has one transistor for every finger, 588 in all with the subcells, and a record of `ih_clock` on it had not ended after eleven minutes at tt. `make` therefore writes `build/merged/hall_bias.spice` with `yardsizer merge`, which joins the fingers that share model, width, length, gate, bulk and both diffusion nets into one instance with `m` set to their count (93 instances) and keeps every junction area and every capacitor. The sign-off simulates that netlist (`extracted` of the cell in `signoff/frontend.toml`), and checks that it matches the schematic and keeps Magic's capacitance. A run of 3 us at tt and 1.8 V on both netlists (made once while the design was drawn, not kept as a test) took 5.6 times less time on the joined one and gave a mean Hall current 0.003% away. `tests/merge.test` holds the join against ngspice on a small cell.

Magic's netlist couples the two plates of `Cr` by 81 fF. This is the metal4-to-metal3 area and fringe capacitance under the top plates of the MiM units (84 aF/um2 and 71 aF/um in its rule deck), which the capm plate shields in silicon, because it lies between the two metals and is tied to metal4. The extracted `Cr` is therefore 5.7% larger than the kit's device, and the Hall current reads about 5% above the sized value at every corner. The rows `ih_err_*` stay on `signoff/pending` with a `tool:` reason. The test `extracted-ih-without-coupling` runs `ih_clock` at tt and 1.8 V on the joined netlist without that capacitance, and reads -0.016% at 8 MHz and -0.039% at 4 MHz (the clean-clone run of the Results section). The rows on the deviation between the clocks, on `IBIAS` and on the mirror ratio are not affected, because the coupling scales both clocks and both branches alike.

## Fault

`tests/faults/mirror_half.patch` halves the units of the Hall branch in `yardsizer emit`, so the netlist and the layout parameters, and with them the layout, carry 19 units while the benches still expect 38. The `[[fault]]` entry `mirror_half` rebuilds with `make` and runs the own row `mirror_ratio_8m`, which reads about -50%. The rows `ih_err_*` would catch it too, but they already fail on Magic's netlist, and a fault must turn a passing row into a failing one.

## Layout

The cell is a bottom block with lines of transistors stacked above it, all inside one contacted p+ guard ring on `VSS`. The bottom block holds the `clockgen` and `loop_amp` instances, the MiM array of `Cr` with its switches above it, and the resistors `RF` and `RPC`. Each instance port is brought out on metal2 to a metal3 column beside the instance, which drops to a metal2 channel along the bottom of the cell, and metal3 trunks at the left edge join the channel to the lines above. The array is 7 x 6 places of 4 um units at a 5.6 um pitch inside one ring of dummy units, with the one spare place in the middle of the bottom row and both plates of every dummy on `VSS`. The top plates leave on metal4 and the bottom plates on metal2 through the top ring, each reaching its switches on a short metal3 riser.

Above the block lie the MOS capacitors `CX`, `CG` and `CF`, then the mirror in five lines (`mirror_lines` of the case) with two dummy fingers at each end of every line, and then the cascode line with `MPD` at its end. `MR` and `MB` sit in the middle of the middle line, so they are centred in both directions. They have five fingers each and cannot share one diffusion with dummies on `VDD`, so the last finger of `MR` and the first of `MB` end at that break without dummies. The `VDD`, `NO` and `IHALL` buses and trunks are 3 um wide, because `IHALL` carries 0.4 mA and several milliamperes at start-up. Every port is labelled on metal2 in the top cell.

To check the cell, run `make layout check-guard`, then `signoff run signoff/frontend.toml --only drc,lvs,pex`.

## Resizing

The sizes are chosen by `yardsizer size` from the `hall_bias` block of the case (see the tool's section of the README). To make the mirror match better, you lower its gm/ID or add a longer length to `l`, which grows the gate capacitance at `GF` and slows the loop. To speed up the loop, you raise the transconductance of `loop_amp` by shortening `rd` of the `loop_amp` block, within `gm_cg` of the `hall_bias` targets. After a change, run `make`, then `signoff run signoff/frontend.toml --only drc,lvs,pex` and `signoff sim signoff/frontend.toml ih_clock`.

## Results

The figures below come from `signoff run signoff/frontend.toml` in a clean clone at commit 51fb09d (`.ci/run`, `CI=true`, empty HOME), on the joined extracted netlist, at the nine corners and, where the row asks for it, at 1.62 V. `Ih` barely moves with the transistor corner, because it is set by `Cr`, `VREF` and the clock. It follows the absolute value of `Cr`, so the two MiM corners move it, and `IBIAS` with it, by the spread of the MiM capacitance.

| Figure | Row and limit | Least | Greatest | tt, 27 C, 1.8 V |
|---|---|---|---|---|
| `ih_8m_ua` | | 402.8 uA (ss, 1.62 V) | 405.2 uA (ff, 125 C) | 404.7 uA |
| `ih_4m_ua` | | 202.6 uA (ss, 125 C, 1.62 V) | 203.5 uA (ff, 125 C) | 203.3 uA |
| `dev_pct` | `ih_clock` of the specification (1.8 V) and `ih_clock_low` (1.62 V), within +-2% | 0.27% (tt, 125 C, 1.62 V) | 0.71% (ss, 1.62 V) | 0.46% |
| `ih_err_8m_pct` | `ih_err_8m`, `ih_err_8m_low`, within +-1.5% | 4.98% (ss, 1.62 V) | 5.63% (ff, 125 C) | 5.48%, missed, see Extraction |
| `ih_err_4m_pct` | `ih_err_4m`, `ih_err_4m_low`, within +-1.5% | 5.15% (ss, 125 C, 1.62 V) | 5.63% (ff, 125 C) | 5.51%, missed, see Extraction |
| `ibias_err_8m_pct`, `ibias_err_4m_pct` | `ibias_err_*`, within +-10% | 4.98% | 5.63% | 5.48% |
| `ratio_err_8m_pct` | `mirror_ratio_8m`, `mirror_ratio_8m_low`, within +-1.5% | -0.008% | -0.003% | -0.004% |
| `ratio_err_4m_pct` | `mirror_ratio_4m`, `mirror_ratio_4m_low`, within +-1.5% | 0.061% | 0.190% | 0.086% |
| `k_8m` (with the plate coupling) | | 1.042 | 1.049 | 1.047 |
| `k_4m` (with the plate coupling) | | 1.049 | 1.053 | 1.052 |
| `idd_8m_ua` (supply current less `IHALL` and `IBIAS`) | | 40.7 uA (ss, -40 C, 1.62 V) | 53.8 uA (ff, 125 C) | 47.3 uA |
| `idd_4m_ua` | | 22.1 uA | 31.9 uA | 25.9 uA |
| `dc_ratio_err_pct` (`mirror_dc`) | `mirror_dc`, within +-1.5%, both supplies | 0.008% | 0.037% | 0.012% |
| `overshoot_8m_pct` | `bias_loop_8m`, at most 10% (tt, ss, -40 C and ff, 125 C) | 0.03% | 0.12% | 0.07% |
| `overshoot_4m_pct` | `bias_loop_4m`, at most 10% | 0.02% | 0.07% | 0.02% |
| `settle_8m_us`, `settle_4m_us` | | 28.8 us (4 MHz, ss, -40 C) | 59.5 us (8 MHz, ff, 125 C) | 56.4 us, 41.3 us |
| `t_settle_us` | `startup`, at most 150 us | 72.7 us (ss, -40 C) | 87.9 us (ff, 125 C) | 84.4 us |
| `t_settle_late_us` | `startup_late`, at most 150 us | 74.0 us (ss, -40 C) | 87.4 us (ff, 125 C) | 85.8 us |

`k` was predicted at 0.9929 at 8 MHz and 0.9972 at 4 MHz (tt, 1.8 V). Without the plate coupling of the extraction, the test `extracted-ih-without-coupling` (same clean clone) reads `ih_err_8m_pct` of -0.016% and `ih_err_4m_pct` of -0.039% at tt and 1.8 V, which puts the measured `k` at 0.9928 and 0.9968. The loop amplifier holds `X` 0.2 mV (ss, -40 C, 1.62 V) to 2.6 mV (ff, 125 C, 1.8 V) above `VREF` in the `mirror_dc` bench, which is the offset and finite-gain term of design review H3 and up to 0.29% of `Ih`.

The predicted phase margin at tt, 1.8 V and 4 MHz is 72.7 degrees, which a two-pole loop turns into an overshoot of 0.6%. The bench reads 0.02% there. Both are far from the 8.8% of 60 degrees, and the measured loop is the better damped of the two, because the model leaves out the filter network that the output gates add at `G`.

The start-up limit of 150 us is half the start-up record that the plan budgets, and a third of the 524 us that the slew-limited amplifier of design review H1 took. Both cases settle in less than 90 us. The late clock starts 100 us after the ramp, when the mirror carries 0.002 uA at tt and 1.3 uA (0.3% of `Ih`) at ff, 125 C, where the off mirror leaks.

The cell measures 50400 um2 in the same run, of which the mirror lines and the MOS capacitors take most. `CX` is 36 fingers of 8 um x 8 um and `CG` one finger, since the gates of the output branches provide the loop's capacitance.
