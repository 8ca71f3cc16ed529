# OTA

The OTA is the amplifier of the summing SC integrator. It is a two-stage Miller amplifier with an NMOS-input folded-cascode first stage and a common-source second stage, biased from a current of about 10 uA that flows into `IBIAS`. The inputs sit at `VREF` (0.9 V), where an NMOS pair keeps its tail in saturation down to 1.62 V at ss and -40 C (design review R1). You get the netlist from `spice/ota.spice`, filled with the sizes that `yardsizer size` writes, and the layout from `layout/ota.tcl`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `VDD`, `VSS` | supply | 1.8 V (1.62 V in Monte Carlo) and ground |
| `INP`, `INN` | input | differential input, common mode at `VREF` |
| `OUT` | output | single-ended output, referred to `VREF` in the integrator |
| `IBIAS` | input | bias current into the OTA, 10 uA nominal |

## Circuit

`IBIAS` sets the gate of the NMOS mirror (MB1). The tail (MT) carries twice the bias current, and the PMOS current sources (M3, M4) carry the half tail current plus 10 uA for the cascode branches. The NMOS cascode mirror (M7 to M10) turns the folded current into a single-ended output at node `O1`, which drives the second stage (M11 with the PMOS load M12). M11 runs at the current density of M9, so the first stage is balanced when `O1` sits at the gate voltage of the mirror, and the systematic offset stays small.

The cascode gates come from two diodes in their own branches, MB7 for the PMOS cascodes and MB4 for the NMOS cascodes. Each diode is sized so that its gate voltage is one saturation voltage and a margin of 0.2 V above the gate drive of its cascode, taken with the cascode's body bias. The Miller capacitor (a `cap_mim_m3_1`) has its bottom plate on `OUT`, and its top plate is tied to `O1` through a `res_xhigh_po_0p69` resistor. That resistor is set at 1.5 times the value that cancels the second pole, which puts a zero in the left half plane and adds phase margin at the hot corners.

| Device | Role | Current |
|---|---|---|
| MB1 | bias diode | `IBIAS` |
| MB2, MB3 | bias sinks for the PMOS diodes | 10 uA each |
| MB6, MB7 | PMOS gate and cascode gate diodes | 10 uA each |
| MB5, MB4 | NMOS cascode gate branch | 10 uA |
| MT | tail | 20 uA |
| M1, M2 | input pair (gates `INN`, `INP`) | 10 uA each |
| M3, M4 | PMOS current sources | 20 uA each |
| M5, M6 | PMOS cascodes | 10 uA each |
| M7, M8 | NMOS cascodes | 10 uA each |
| M9, M10 | NMOS mirror | 10 uA each |
| M11, M12 | second stage | 60 uA |
| CC, RZ | Miller capacitor and zero resistor | |

The widths, lengths and finger counts come from the case file through `yardsizer size reference`, which chose a tail of 2 times and a second stage of 6 times the bias current, with the zero resistor at 1.5 times. It gave a Miller capacitor of 20.44 um x 20.44 um (0.85 pF) and a resistor of 2.95 um (9.3 kOhm) in the run of the reference case in `.ci/run`.

## Layout

The devices are drawn as finger strips, one subcell for each device, in lines whose width the generator chooses for the smallest outline. The input pair is interdigitated ABBA with a shared tail, inside its own p+ guard ring tied to `VSS`. Every pair row ends in two dummy fingers on each side, with their gates on `VSS` and their outer columns on `TAIL`. The PMOS devices sit in one n-well with an n+ tie ring on `VDD`, and a second p+ ring encloses the whole OTA. Where a line lies too far from the rings for the latch-up rules, a tap bar runs under it. The Miller capacitor lies under the transistor column in its own subcell (`ota_cc`). Every port is labelled on met2, and `TAIL` carries a plain label, so that a testbench can probe it.

`layout/check_guard` fails when the input pair has no closed, contacted ring of its own on `VSS` (`--alone`), or when the whole OTA has no such ring. The fault `guard_ring_removed` deletes the pair's ring from the generator and must be caught by that check. `layout/check_dummies` fails unless every pair row ends in exactly two transistors with their gates on `VSS` at each end.

Without dummies, M1 held both ends of the row. The kit's stress model raises the threshold of a finger next to the end of its diffusion, and the pair then had a systematic offset. `pair_lod` measures it on the pair alone at tt and 27 C, finger by finger with the `sa` and `sb` of the drawn rows.

| Pair | Input offset (`INN` - `INP`) |
|---|---|
| as drawn, two dummies at each row end | 0.395 mV |
| without dummies | 2.281 mV |

## Results

The `ota_loop` bench runs at the nine corners of the specification, at the two MiM corners and at 1.62 V and 1.8 V, on the netlist that Magic extracts with its capacitance. The worst figures below are from `signoff run signoff/frontend.toml` on the layout with the pair dummies.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| DC gain `a0_db` | at least 86 dB | 100.9 dB | ff, 125 C, 1.62 V |
| loop crossover `ugf_mhz` | at least 25 MHz | 30.1 MHz | ss, 125 C, 1.62 V |
| phase margin `pm_deg` | at least 60 degrees | 68.6 degrees | ff, -40 C, 1.62 V |
| tail drain-source voltage `tail_vds` | at least 0.15 V | 0.213 V | ss, -40 C, 1.62 V |
| OTA supply current `idd_ua` | at most 250 uA | 129 uA | ff, 125 C, 1.8 V |
| probe against open loop `a0_check_db` | within 0.5 dB | 0.0001 dB | ss, 125 C, 1.62 V |

The layout is 2561 um^2, and Magic extracts 338 fF of wiring capacitance.

## Limits of this release

- A pair large enough to need several rows is interdigitated in each row but not common-centroid across them.
- Magic extracts no `sa` and `sb`, so the sign-off benches do not see the stress effect. Only `pair_lod` does.
- The least margin of a current source above its saturation voltage (BSIM's `vdsat`, in operating-point runs of the schematic at five corners) is about 90 mV, for the sink MB3 under the PMOS cascode diode at ss, -40 C and 1.62 V. M3, M4 and the tail keep about 110 mV there, and the NMOS cascodes M7 and M8 keep 110 mV at ff, 125 C and 1.8 V. The bench has no figure for these margins, because the extracted netlist renumbers its devices.
- The extraction holds capacitance only (Magic's `c` mode), without wire resistance.
- The settling of the integrator in phase 2 with its switches waits for `sc_lowpass`.
- The predictions of `yardsizer size` are compared with the bench on the schematic at tt and 1.8 V by a test. A comparison with the extracted figures at every corner waits for `yardsizer compare`.
