# SC low-pass

`sc_lowpass` adds the Hall and coil signals and filters the sum with one pole. It is a lossy switched-capacitor integrator: the Hall capacitor `Ch` and the coil capacitor `Cc` take a charge packet from their sources in every clock period, the integrating capacitor `Cf` holds the sum, and the damping capacitor `Cs` takes away a part of it in every period. The netlist is `spice/sc_lowpass.spice`, which `yardsizer emit` fills with the counts of the case and the switch units that `yardsizer size` writes into `build/CASE/sizes.json`. The layout comes from `layout/sc_lowpass.tcl`.

## Circuit

Every capacitor is a number of 4 um x 4 um units of `cap_mim_m3_1` (34.445 fF at the nominal corner). The reference case has 52 units in `Ch`, 16 in `Cc`, 1 in `Cs` and 637 in `Cf`.

| Capacitor | Top plate | Bottom plate in phase 1 | Bottom plate in phase 2 |
|---|---|---|---|
| `Ch` | `T` | `HALLP` | `HALLN` |
| `Cc` | `T` | `COILP` | `COILN` |
| `Cs` | `T` | `VREF` | `OUT` |
| `Cf` | `VG` | `OUT` | `OUT` |

`Ch`, `Cc` and `Cs` share the top-plate node `T`, which is on `VREF` in phase 1 and on the virtual ground `VG` of the OTA in phase 2. The top-plate switches open on the advanced phases `P1A` and `P2A` of the `clockgen` instance, before the bottom-plate switches on `P1` and `P2`, so the charge that the bottom-plate switches inject does not reach `T`. The bottom plates (metal3) are always driven by a source, the OTA's output or `VREF`, and the top plates swing only between `VREF` and the virtual ground, so neither plate's parasitic capacitance enters the transfer. `Cf` has its top plate on `VG` and its bottom plate on `OUT`.

In phase 2 the charge `Ch*(HALLP - HALLN) + Cc*(COILP - COILN) - Cs*(OUT - VREF)` moves onto `Cf`, so with `a = Cf/(Cf + Cs)`

    OUT[n+1] - VREF = a*(OUT[n] - VREF) + (Ch*Vh + Cc*Vc)/(Cf + Cs)

The DC gain is `Ch/Cs` (52) for the Hall voltage `Vh` and the pole is `fc = fclk*ln(1 + Cs/Cf)/(2*pi)`, 1997.2 Hz at 8 MHz, which is 0.08% below the `fclk*Cs/(2*pi*Cf)` of the specification's row (1998.8 Hz). A positive field makes `HALLP` rise against `HALLN` and a rising field makes `COILP` rise against `COILN`, and both make `OUT` rise.

The coil floats, so its common mode comes from `sc_lowpass`: `COILN` is tied to `VREF` inside the cell by four resistors `RT1` to `RT4` in parallel (`res_xhigh_po_0p35`, 0.51 um, about 3.5 kOhm each, 880 Ohm together). A metal tie would join two ports in one net, which Magic and netgen do not match. The tie must be stiff against the charge that `Cc` draws, because both ends of the coil move together when `Cc` switches onto either of them, and `COILP` is sampled half a period before `COILN`. With the coil's capacitance to the substrate the two ends form a time constant with the tie, and what is left of it at the sampling instant follows the coil's EMF. One resistor cost a 3 pF coil 0.14 dB of coil gain at 1 MHz at tt against 0.2 pF, two cost 0.054 dB and four 0.025 dB (runs of `sc_lowpass` alone on its schematic with ideal bias, reltol 1e-4). The rows `coil_cap` and `coil_cap_low` hold the loss within 0.05 dB on the extracted netlist (see Testbenches).

## Switches

The top-plate switches are low-threshold PMOS devices alone, `TOP` units of one 4 um finger of `pfet_01v8_lvt` (0.35 um) on each side of `T`. Every bottom-plate switch is a transmission gate of low-threshold devices, `HALL` units on the Hall capacitor, and so on, where a unit is one 4 um finger of `nfet_01v8_lvt` (0.15 um) and one of `pfet_01v8_lvt`. `yardsizer size` counts the units. It runs one finger of each device at each level that a switch passes, at ss, -40 C and both supplies, in `build/switches/sc_lowpass/`, and takes the conductance with 20 mV across it. A unit's conductance is that of its devices together. The top-plate PMOS opens when `P1AB` or `P2AB` rises, which `clockgen` makes one driver before `P1A` or `P2A` falls, so the advance that the rows `clock_advance` hold (the fall of `P1A` before that of `P1`) is the least that the top plate has. The levels are `VREF` for the top plate, the plate's common mode at 4 MHz and 8 MHz for the Hall switches (0.19 V and 0.39 V), `VREF` and `VREF` +- 0.35 V for the coil and `VREF` +- 0.3 V for the damping capacitor. The settling time constant of the transfer is the sum of the open-circuit time constants, the top-plate resistance times `Ch + Cc + Cs` and each bottom-plate resistance times its capacitor, with every resistance at the worst level of its group and the capacitors at the MiM high corner. The command takes the least total of units whose time constant is at most an eighth of the phase, which is half a period at 8 MHz less the greatest gap of `clockgen` (7.7 ns), at ss, -40 C and 1.62 V. Of equal totals it takes the one with the fewest top-plate units.

| Group | Units | Resistance at ss, -40 C, 1.62 V |
|---|---|---|
| top | 4 | 1584 Ohm at 0.9 V |
| hall | 1 | 268 Ohm at 0.39 V |
| coil | 3 | 1852 Ohm at 0.9 V |
| damping | 1 | 5556 Ohm at 0.9 V |

The time constant is 6.37 ns, 8.6 of them in the phase of 54.8 ns. At 1.8 V it is 5.97 ns. Note that the top-plate PMOS alone conducts less at 1.8 V than at 1.62 V at ss and -40 C (137.6 uS against 157.8 uS a finger), because its body sits at `VDD`. Test `tau-second-simulation` steps the top-plate switch of four units with the 69 units on `T` in ngspice and reads 4.587 ns against the 4.392 ns of the sizing's conductance.

### Charge on the top plate

The integrator sums, in every period, the charge that the top-plate switches leave on `T` when they open. The switch to `VREF` leaves its share on `T` at the end of phase 1, and that share goes to `Cf` in phase 2. The switch to `VG` takes its whole channel from the virtual ground when it closes and gives back the part that goes to the `VG` side when it opens. What reaches `Cf` in a period is the difference of the two shares left on `T`, and it moves the fixed point of `OUT` by that charge over `Cs` (34 fF, so 1 fC is 29 mV). The two shares are equal only when both switches see the same split, and they do not: `VREF` is a stiff source and `VG` is the OTA's virtual ground behind 22 pF of `Cf`.

With four-unit transmission gates on `T` the difference was 3.6 fC a period, and `OUT` sat 15 mV to 178 mV above `VREF` without any mismatch. The NMOS or PMOS alone leaves far less, and the difference grows faster than the size of the switch. On the schematic of `sc_lowpass` alone with ideal bias (`make top-switch-study`, reltol 1e-4, 1 ns steps), with the top-plate switches the only change:

| Top-plate switch | tt, 27 C, 1.8 V | ff, 125 C, 1.8 V |
|---|---|---|
| four PMOS units (the design) | +8.6 uV a period, +5.5 mV | +36.5 uV a period, +23.3 mV |
| four PMOS and four NMOS units (the earlier transmission gate) | +138.6 uV a period, +88.4 mV | +295.9 uV a period, +188.8 mV |

An NMOS alone cancelled as well (+1.4 mV at tt with four units), but at ss, -40 C and 1.62 V a finger conducts only 22 uS at 0.9 V against 158 uS for the PMOS, so the settling rule would have asked for about 32 units, and 32 NMOS units read -160 mV at tt. Three PMOS units read 2.7 mV at tt and 15.5 mV at ff, 125 C, 1.62 V on the same schematic, but with three the least total of units is 12 (six coil units, two Hall and two damping units), and with a tie of eight resistors that layout came to 71442 um2, which put both blocks 1844 um2 over the area goal. The row `out_fixed` holds the fixed point within 50 mV of `VREF` at every corner and both supplies on the extracted netlists (see Results).

## Ports

| Port | Direction | Description |
|---|---|---|
| `VDD`, `VSS` | supply | 1.8 V (1.62 V at the low supply) and ground |
| `CLK` | input | 50% clock, 8 MHz nominal, the same clock as `hall_bias` |
| `VREF` | input | 0.9 V, the analog ground of the SC network |
| `IBIAS` | input | OTA bias current from `hall_bias`, about 10 uA at 8 MHz |
| `HALLP`, `HALLN` | input | Hall plate sense terminals |
| `COILP` | input | coil terminal |
| `COILN` | input | coil return, tied to `VREF` inside through `RT1` to `RT4` |
| `OUT` | output | filtered sum, referred to `VREF` |

The port order of the subcircuit and the layout is `VDD VSS CLK VREF IBIAS HALLP HALLN COILP COILN OUT`. The layout also labels the inner nets `VG` and `T` and the eight clock phases (`P1` to `P2AB`), which the testbenches set or probe.

## Testbenches

The `step` and `kickback` benches hold the Hall plate and the coil of `benches/sources.inc`. The plate is a 2 kOhm resistor that carries the current entering `IHALL`, with the Hall voltage `Si*I*B` split about its middle and half the plate resistance in series with each sense terminal. The coil is a floating source `A*dB/dt` with 10 Ohm in series and 0.2 pF to the substrate, half at each end. Its EMF is written as the pulse that a field ramp gives, because `ddt()` of the field spiked where the time step collapsed at a switching edge. The field `B` is a voltage in tesla. Sizes are DC sources, so that the runs of a deck change them with `alter` and need no `reset`.

### `step`

`benches/step.sp` holds both blocks (`benches/front_end.inc`): `hall_bias` drives the plate and sources `IBIAS` into the OTA. Every run starts from its own operating point, in which switches that open 1 ns into the run hold the SC resistor of `hall_bias` as a resistor, `OUT` at a set level and `VG` at `VREF`. A first run of 1 us finds the mean resistance of the SC resistor as built, as `ih_clock` does (see the Hall bias guide), so that the Hall current starts at its settled value, within 0.2% of what `ih_clock` reads. The deck runs at a relative tolerance of 1e-4 with steps of at most 1 ns and Gear integration, because the trapezoidal rule rang at `OUT` by 1 mV from one time point to the next. The CI time guide gives the study behind the tolerance.

`OUT` is sampled once per period, 0.5 ns before `CLK` falls, at the end of phase 1, where the OTA has held it for 50 ns. The deck makes four runs of 14 periods: two without a field that start 0.1 V below and above `VREF`, a Hall-only step of 0.1 T and a combined step of 10 mT, both from below. The field ramps over four whole periods from the middle of phase 2, so the coil capacitor samples its EMF (0.2 V) in exactly four phases. `benches/step_fit.tcl` reads the samples from the log and prints the figures.

| Figure | How it is found |
|---|---|
| `fc_hz`, `fc_err_pct` | The two runs without a field differ by `0.2 V*a^n`, whatever the offset and the bias do, so a line fitted to the logarithm of their difference gives the pole `a` and `fc_hz = -ln(a)*fclk/(2*pi)`. The error is taken against `fclk*Cs/(2*pi*Cf)` of the sized counts. |
| `sensitivity_v_per_t`, `sensitivity_err_pct` | The Hall-only run less the low run without a field is the Hall step response `r[n]`. Its settled level follows from the samples after the ramp with the fitted pole, as the least-squares solution of `r[n] = R + (r[m] - R)*a^(n-m)`, and the sensitivity is `R` over the field step, with its sign. The coil adds nothing at DC, so it is also the sensitivity of the combined step. The error is taken against `Gh*Si*Ih` with `Ih = M*k*Cr*VREF*fclk` (1.995 V/T). |
| `polarity` | The combined run less the low run without a field, two periods after the ramp, over the sensitivity times 10 mT: about +1 when the coil has the sign of the Hall path, about -1 when it is reversed. |
| `combined_settled_v_per_t` | The settled level of the combined response, found like that of the Hall step. It is printed as a check and is less precise, because the combined response hardly moves after the ramp. |
| `out_fixed_mv` | The fixed point of `OUT` against `VREF`. Both runs without a field follow `y[n] = L + c*a^n` with the fitted pole and a constant of their own, and `L` is their common least-squares level. It is not printed when the pole is exactly 1. |

With the parameter `still` set to 1 the deck makes the two runs without a field alone and prints the pole and the fixed point. The row `out_fixed_low` uses it at 1.62 V, where no other row of the bench runs.

A Hall-only step cannot give the pole by itself in a record this short: after 14 periods it has moved 2% of the way to its settled level, and its time constant shows only in a curvature of a few uV. The runs without a field give the pole from 14 samples of a difference of 0.2 V, and the pole then fixes the settled levels. The Hall-only step is ten times the combined one, because the settled level follows from its rate over the pole, and a small rate would carry the few uV of noise of the samples 640 times over. The combined step is limited to 10 mT by the coil's EMF.

When the runs without a field meet or cross, or a field step is 0, the fit prints `fc_hz = 0`, `fc_err_pct = -100`, `polarity = 0` and `sensitivity_v_per_t = 0` after a line that gives the reason, so a broken circuit fails the rows rather than voiding the run. A pole above 1, which the fault `phase_swap` makes, gives a negative `fc_hz` and an `fc_err_pct` near -200.

The fit was shown against a circuit with a known time constant: `tests/step_bench.test` runs the deck on stand-ins of ideal elements (ideal switches, a VCVS for the OTA, the exact counts), whose pole is `Cf/(Cf + Cs)`. It reads `fc_hz` within 0.003% of `fclk*ln(1 + Cs/Cf)/(2*pi)` (1997.29 Hz against 1997.24 Hz) and the sensitivity within 0.01% of `Nh/Ns*Si*Ih`, and the stand-ins of the four netlist faults give what the table of faults below expects. `tests/step_fit.test` holds the fit against exact first-order data, the fixed point among it from both sides of `VREF` and from beyond both starts.

Until the tolerance study the deck ran at 5e-3 with 20 ns steps, which read the pole a point high and the fixed point of `OUT` as 0.015 mV where 1e-4 read 106 mV on the design of that time.

### `kickback`

`benches/kickback.sp` holds `sc_lowpass` alone, with the plate current and the OTA's bias from sources at their sized values (383.7 uA and 10.1 uA). The clock ripple of the Hall current from `hall_bias` moves the plate's common mode by about 70 uV, and the sense terminals lag it through their own RC, which is no disturbance by the input switches. The coil's field ramps over the whole record at the rate whose EMF is the full scale (0.31 V), while the Hall plate sees a constant field at full scale (5 mT).

The figure is the voltage across each terminal's source impedance (the open-circuit source less the terminal; for `COILP`, `VREF` plus the EMF less the terminal), read 0.5 ns before the `CLK` edge that leads the fall of `P1A` (for `HALLP` and `COILP`) or `P2A` (for `HALLN` and `COILN`). The `CLK` edge and the clock generator's edges after it couple into the terminals by tens of mV through the wiring and the switches on the extracted netlist, which is charge injection and not a residue of the input switches, so the value at the fall itself is printed apart (`edge_mv`). Three runs set the Hall field and the EMF to plus and minus full scale in turn. Half the difference between the runs with the Hall field at +5 mT and -5 mT is the part that follows the Hall signal (`residue_uv`), half the difference between the runs with the EMF at +0.31 V and -0.31 V the part that follows the coil (`residue_coil_uv`), and the rest is the same in every run (`offset_uv`). The coil's charge reaches the Hall terminals through the shared top plate and the settling of the virtual ground, so each part is compared with its own signal: `residue_uv` with 1% of the Hall input at full scale (0.19 mV, the row `kickback`, at most 1.9 uV) and `residue_coil_uv` with 1% of the coil's EMF at full scale (the row `kickback_coil`, at most 3.1 mV). The deck runs at a relative tolerance of 5e-4 with steps of at most 0.5 ns. On the extracted netlists at tt, a run at 1e-4 (outside the sign-off, the tolerance table of the CI time guide) read `residue_uv` 0.0141 uV against 0.0148 uV and `residue_coil_uv` 3.286 uV against 3.298 uV. `tests/kickback_bench.test` holds the deck against stand-ins whose residue is `exp(-t/RC)` of a known charge, within 10%.

### `coil_tone`

`benches/coil_tone.sp` holds `sc_lowpass` alone with `IBIAS` from a source at its sized value and the Hall terminals at the plate's common mode. The coil is the floating source of the other benches with a 1 MHz EMF at full scale (0.31 V) and 10 Ohm in series. The deck makes two runs of 28 periods from `OUT` at `VREF`, with 0.2 pF and with 3 pF to the substrate, half at each end, and samples `OUT` once per period from the fifth period on. `benches/coil_fit.tcl` fits a sine and a cosine of the tone with a slow drift (a parabola in time) to each run by least squares, and prints the two amplitudes, their residues, the loss of the 3 pF run against the 0.2 pF run (`cap_loss_db`) and the 0.2 pF amplitude over the hand value `Nc*EMF/|(Nf + Ns)*exp(j*w) - Nf|` of the sampled integrator at `w = 2*pi*f/fclk` (10.17 mV, `hand_ratio`). On the extracted netlist at tt the ratio is 0.997. `tests/coil_fit.test` holds the fit against synthetic samples with a drift. The rows `coil_cap` (tt and ff at 125 C) and `coil_cap_low` (ss at -40 C and 1.62 V) hold `cap_loss_db` within 0.05 dB.

## Results

The figures below come from `signoff run` on eight cores at commit 3c9651b (the joined extracted netlists of both blocks, `step` and `coil_tone` at `reltol` 1e-4 with steps of at most 1 ns). The rows hold the nine corners of the specification at 1.8 V, `out_fixed_low` holds them at 1.62 V, `kickback` and `kickback_coil` hold tt, ss at -40 C and ff at 125 C, and `coil_cap` and `coil_cap_low` hold tt, ff at 125 C and ss at -40 C with 1.62 V.

| Figure | Row and limit | Least | Greatest |
|---|---|---|---|
| `step.fc_err_pct` | `fc`, within 3% | +0.64% (ss, -40 C) | +0.79% (ss, 125 C) |
| `step.fc_hz` | | 2011.6 Hz | 2014.7 Hz |
| `step.sensitivity_v_per_t` | `sensitivity`, 1.8953 V/T to 2.0948 V/T | 2.0785 V/T (ss, 27 C) | 2.0837 V/T (ff, 125 C) |
| `step.polarity` | `polarity`, 0.5 to 1.5 | 0.9627 (ff, 125 C) | 0.9647 (ss, 27 C) |
| `step.out_fixed_mv` at 1.8 V | `out_fixed`, within 50 mV | +4.5 mV (ss, -40 C) | +24.5 mV (ff, 125 C) |
| `step.out_fixed_mv` at 1.62 V | `out_fixed_low`, within 50 mV | +6.7 mV (ss, -40 C) | +30.1 mV (ff, 125 C) |
| `coil_tone.cap_loss_db` | `coil_cap` and `coil_cap_low`, within 0.05 dB | -0.0260 dB (ss, -40 C, 1.62 V) | -0.0232 dB (ff, 125 C) |
| `coil_tone.hand_ratio` | | 0.9972 | 0.9974 |
| `kickback.residue_uv` | `kickback`, at most 1.9 uV | 0.0098 uV (ff, 125 C) | 0.022 uV (ss, -40 C) |
| `kickback.residue_coil_uv` | `kickback_coil`, at most 3100 uV | 0.62 uV (ff, 125 C) | 7.9 uV (ss, -40 C) |
| `kickback.offset_uv` | | 0.34 uV (ff, 125 C) | 1.04 uV (ss, -40 C) |
| Hall current in the `step` runs | | 401.2 uA | 404.3 uA |
| `sc_lowpass.area_um2` | | 66577 um2 | |
| `area_both_um2` | goal, at most 120000 um2 | 116979 um2 | |

The fixed point of `OUT` at each corner, in mV above `VREF`:

| Supply | tt | tt, -40 C | tt, 125 C | ss | ss, -40 C | ss, 125 C | ff | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|---|---|---|
| 1.8 V | 9.4 | 5.1 | 18.0 | 6.7 | 4.5 | 13.4 | 14.0 | 8.4 | 24.5 |
| 1.62 V | 13.3 | 8.3 | 22.9 | 9.1 | 6.7 | 17.2 | 18.8 | 12.6 | 30.1 |

The same two runs on the design before this change (four-unit transmission gates on `T`, one tie resistor; commit 873df63 with the `step` deck and fit of this change, `signoff sim ... step --at still=1 --at vdd=1.62,1.8`) read, in mV above `VREF`:

| Supply | tt | tt, -40 C | tt, 125 C | ss | ss, -40 C | ss, 125 C | ff | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|---|---|---|
| 1.8 V | 105.9 | 77.3 | 146.9 | 75.4 | 49.4 | 115.8 | 135.3 | 106.6 | 176.9 |
| 1.62 V | 67.0 | 37.7 | 104.9 | 35.9 | 17.9 | 71.2 | 106.6 | 75.3 | 143.6 |

The pole reads 0.6% to 0.8% above the sized 1998.8 Hz, most of it from the extraction, which adds 3.4% to `Cs` against 2.3% to `Cf` (see Layout). The sensitivity reads 4.2% to 4.5% above the sized 1.995 V/T because the Hall current does: the extracted `Cr` of `hall_bias` is 5.7% large (its rows `ih_err_*` are on the pending list for that reason), while the Hall gain `Ch/Cs` reads about 1% low. The margin of the sensitivity row is 0.011 V/T, and it will grow when `Cr` is drawn with the units of the array. The polarity a little under 1 says that the coil path is about 3.6% weaker than the Hall path, which the excess of the Hall current explains. At 5e-3 and 20 ns steps the same design had read the pole about 0.7 points higher and the sensitivity about 1.5% lower (the tolerance study in the CI time guide).

| Fault | What the patch does | Caught by | Figure under the fault |
|---|---|---|---|
| `cs_doubled` | `yardsizer emit` gives `CS` two units in the netlist and the layout, one spare dummy less, and keeps the bench's sized pole | `spec:fc_tt` | `fc_err_pct` +100.2% |
| `phase_swap` | `P1` and `P2` (and their complements) exchanged on every bottom-plate switch; `Cs` then feeds `OUT` back with the wrong sign | `spec:fc_tt` | `fc_err_pct` -200.7% |
| `coil_swap` | the two coil sampling connections exchanged | `spec:polarity_tt` | polarity -0.948 |
| `hall_coil_inverted` | P and N exchanged on the Hall and the coil switches | `spec:sensitivity_tt` | -2.081 V/T |
| `mim_via_open` | the top contact of the `CS` unit left out of the array generator | `lvs` | one net more in the layout than in the schematic |

Every patch begins with lines that say it is a deliberate test bug. The four netlist faults patch `spice/sc_lowpass.spice` or `lib/yardsizer/emit.tcl`, and the layout follows the netlist, so LVS passes and the row named catches the fault. Each of them is judged at tt alone, by an own row that holds the figure of a nine-corner row at one corner (`fc_tt`, `polarity_tt`, `sensitivity_tt`), because one corner at which a fault fails is enough and every `step` run costs about three minutes of one core. Before this change they ran the nine corners, and every corner failed (+99.5% to +101.5%, -199.5% to -3976%, -0.83 to -0.97 and -2.014 V/T to -2.062 V/T at commit d61201a).

## Layout

`layout/sc_lowpass.tcl` draws the cell in Magic from `build/CASE/sc_lowpass.params.tcl`. A metal2 channel runs along the bottom of the cell. Above it lie, from the left, the four tie resistors `RT1` to `RT4`, the `clockgen` instance, the OTA and the MiM array. The OTA is mirrored, so that its inverting input and its output face the array. The switches sit in one n line and one p line above the OTA, the top-plate PMOS in the p line. Each instance pin and switch bus reaches a metal3 column beside the OTA. The columns on its left carry the clocks, `VREF` and the Hall and coil inputs down to the channel, and those on its right carry `VG`, `OUT`, `T`, `BH`, `BC` and `BS` between the OTA, the switches and the array. `VG` and `T` never enter the channel. Besides the ports, `VG` and `T` are labelled on their metal3 columns, and the eight clock phases (`P1` to `P2AB`) on their channel buses, so that a testbench can probe them inside the cell (`v(xsc.p1a)`). One contacted p+ guard ring on `VSS` encloses the cell.

The array is 29 x 29 places of 4 um `cap_mim_m3_1` units at a 5.8 um pitch, the 27 x 27 inner places and one ring of dummies. The gap of 1.8 um leaves room for a via2 on a plate tab 1.34 um from the next capm (capm.11), which every bottom-plate exit needs. The inner places are filled as follows, rows and columns counted from 1 at the lower left.

| Places | Capacitor |
|---|---|
| centre place (14, 14) | `CS` |
| row 14, the 8 places on each side of `CS` | `CC` |
| row 13, columns 2 to 27, and row 15, columns 1 to 26 | `CH` |
| row 1, columns 9 to 20, and row 27, columns 9 to 19 | spare dummies |
| every other inner place | `CF` |

The spare places pair up point-symmetrically except the one at (20, 1), whose partner (8, 27) holds a `CF` unit, because `CF` and the spares both have odd counts. Every dummy has both plates on `VSS`.

A parameter file can give `CS` more than one unit. The generator then fills row 14 with `CS` from the centre place outward, and an even count takes one place more on the right, so two units sit at (14, 14) and (15, 14). `CC` follows outward on both sides, and each extra `CS` unit takes the place of one spare dummy. An even count moves the centroids of `CS` and `CC` half a pitch (2.9 um) to the right. The generator stops when `CS` has no unit or when `CS` and `CC` together need more places than row 14 has.

Each unit contacts its top plate through a `mimcc` of 0.32 um square, the least width that Magic's rules allow (one via3), which the kit's KLayout deck also accepts, under a metal4 patch of the same size. A 0.3 um metal4 arm runs from the patch to a metal4 rail in the gap on the side of its row away from the centre row, so the rails of the `CF` rows next to the `CH` rows lie along `CF` plates only. Rails of one net are joined by metal4 risers in the gaps between columns, and `T` and `VG` leave the array on their rails to the left. The bottom plates of neighbouring units of one net are joined by metal3 bridges, and each group of them leaves to the left on metal2 from a via2 on the tab of one unit. A dummy ties its top plate to its own plate through a via3 on a tab. The generator checks that the rails of each top net are joined and errors out otherwise, and LVS checks the rest.

The generator writes `build/CASE/sc_lowpass.centroid`, the offset of each capacitor's centroid from the array centre, computed from the places it drew. The reference case gives the following (`make layout`, reference case).

| Capacitor | Units | dx (um) | dy (um) |
|---|---|---|---|
| `CH` | 52 | 0 | 0 |
| `CC` | 16 | 0 | 0 |
| `CS` | 1 | 0 | 0 |
| `CF` | 637 | -0.0546 | 0.1184 |
| dummies | 135 | 0.2578 | -0.5585 |

The numbers agree with a hand count. The inner places sum to zero about the centre, and so do `CH`, `CC` and `CS`. The spare dummies at columns 9 to 20 of row 1 and 9 to 19 of row 27 sum to +6 pitches in x and -13 in y, so `CF`, which holds the rest, sits at -6 and +13 pitches over 637 units (-0.0546 um and +0.1184 um at 5.8 um), and the dummies, whose ring sums to zero, at +6 and -13 pitches over 135 units.

Magic's extraction couples metal4 to metal3 under a capm plate (84 aF/um2 and 71 aF/um in its deck), which silicon does not have. The small contact keeps this coupling to about 2.3% of a unit, against 5.7% under the full metal4 plates of `hall_bias`. What remains is expected to be mostly the fringe of the arms and of the rails, which run close to the plate edges. The table lists the coupling between the top and bottom nets in `build/extracted/sc_lowpass.spice` (`signoff extract signoff/frontend.toml sc_lowpass`, reference case at commit 3c9651b), over the kit's typical value of 35.04 fF for a unit (2.0 fF/um2 and 0.19 fF/um).

| Nets | Extracted (fF) | Capacitor | Share |
|---|---|---|---|
| `T`, `BH` | 41.46 | `CH`, 1822 fF | 2.28% |
| `T`, `BC` | 11.67 | `CC`, 561 fF | 2.08% |
| `T`, `BS` | 1.07 | `CS`, 35.0 fF | 3.05% |
| `VG`, `OUT` | 517.23 | `CF`, 22320 fF | 2.32% |
| `VG`, `BH` | 5.57 | `CH`, 1822 fF | 0.31% |
| `VG`, `BC` | 0.44 | `CC`, 561 fF | 0.08% |
| `VG`, `BS` | 0.23 | `CS`, 35.0 fF | 0.66% |

The couplings in the first four rows lie in parallel with their own capacitor and move the ratios to `CF` by at most 0.8% (`CS`). The cross couplings from `BH`, `BC` and `BS` to `VG` act as extra input capacitors. The largest is from `BH`, 5.57 fF, against 9.69 fF with the switches of the earlier design. A trial on that design with `CH` units in place of the ten `CF` units at the ends of the centre row lowered it only to 9.03 fF, so most of it is likely to come from the `CF` rows that face the `CH` rows across a gap.

Each of `RT1` to `RT4` is one leg of `res_xhigh_po_0p35` turned on its side. The reference case asks for 0.51 um. At the kit's least length of 0.5 um the generator draws a body of 0.34 um, which Magic's rules refuse (poly.1a), and LVS compares the length within 1%.

To check the cell, run `make layout check-guard merged`, then `signoff run signoff/frontend.toml --only drc,lvs,pex,goals`. The area and wiring figures below come from the `signoff run` of the Results (commit 3c9651b), the extraction time from such a run on the earlier layout. The pex figure is read from `build/merged/sc_lowpass.spice`, so run `make merged` again after any change of the layout.

| Figure | Value |
|---|---|
| `sc_lowpass.area_um2` | 66577 |
| `sc_lowpass.wiring_fF` | 3431 |
| `area_both_um2` (goal at most 120000) | 116979 |
| `signoff extract signoff/frontend.toml sc_lowpass` | 4.0 s to 4.6 s |

The fault `mim_via_open` leaves out the top contact of the `CS` unit, and LVS must then fail. The fault `cs_doubled` gives `CS` two units in the netlist and in the layout alike, so LVS passes and the row `fc_tt` must catch it.
