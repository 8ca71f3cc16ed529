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

The coil floats, so its common mode comes from `sc_lowpass`: `COILN` is tied to `VREF` inside the cell by the resistor `RT` (`res_xhigh_po_0p35`, 0.5 um, about 3.5 kOhm). A metal tie would join two ports in one net, which Magic and netgen do not match. The charge that `Cc` draws from `COILN` in phase 2 flows through `RT` with a time constant of about 3 ns, and the coil capacitor samples `COILP` against the settled `COILN` at the end of phase 1, so the coil path does not lose the `cos(pi*f/(2*fclk))` of sampling two terminals half a period apart.

## Switches

Every switch is a transmission gate of low-threshold devices, `TOP` units on `T`, `HALL` units on the Hall capacitor, and so on, where a unit is one 4 um finger of `nfet_01v8_lvt` (0.15 um) and one of `pfet_01v8_lvt` (0.35 um). `yardsizer size` counts the units. It runs one unit at each level that a switch passes, at ss, -40 C and both supplies, in `build/switches/sc_lowpass/`, and takes the conductance with 20 mV across it. The levels are `VREF` for the top plate, the plate's common mode at 4 MHz and 8 MHz for the Hall switches (0.19 V and 0.39 V), `VREF` and `VREF` +- 0.35 V for the coil and `VREF` +- 0.3 V for the damping capacitor. The settling time constant of the transfer is the sum of the open-circuit time constants, the top-plate resistance times `Ch + Cc + Cs` and each bottom-plate resistance times its capacitor, with every resistance at the worst level of its group and the capacitors at the MiM high corner. The command takes the least total of units whose time constant is at most an eighth of the phase, which is half a period at 8 MHz less the greatest gap of `clockgen` (7.7 ns), at ss, -40 C and 1.62 V.

| Group | Units | Resistance at ss, -40 C, 1.62 V |
|---|---|---|
| top | 4 | 1389 Ohm at 0.9 V |
| hall | 1 | 268 Ohm at 0.39 V |
| coil | 2 | 2778 Ohm at 0.9 V |
| damping | 1 | 5556 Ohm at 0.9 V |

The time constant is 6.42 ns, 8.5 of them in the phase of 54.8 ns (1.85 ns at 1.8 V). Test `tau-second-simulation` steps the top-plate gate of four units with the 69 units on `T` in ngspice and reads 3.996 ns against the 3.851 ns of the sizing's conductance.

## Ports

| Port | Direction | Description |
|---|---|---|
| `VDD`, `VSS` | supply | 1.8 V (1.62 V at the low supply) and ground |
| `CLK` | input | 50% clock, 8 MHz nominal, the same clock as `hall_bias` |
| `VREF` | input | 0.9 V, the analog ground of the SC network |
| `IBIAS` | input | OTA bias current from `hall_bias`, about 10 uA at 8 MHz |
| `HALLP`, `HALLN` | input | Hall plate sense terminals |
| `COILP` | input | coil terminal |
| `COILN` | input | coil return, tied to `VREF` inside through `RT` |
| `OUT` | output | filtered sum, referred to `VREF` |

The port order of the subcircuit and the layout is `VDD VSS CLK VREF IBIAS HALLP HALLN COILP COILN OUT`. The layout also labels the inner nets `VG`, `T`, `P1A` and `P2A`, which the testbenches set or probe.
