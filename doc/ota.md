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

`IBIAS` sets the gate of the NMOS mirror (MB1), which runs in weak inversion (gm/ID of 20) so that the bias sinks need little headroom. The tail (MT) carries four times the bias current. The PMOS current sources (M3, M4) carry the half tail current plus three times the bias current for the cascode branches, because the cascode current sets the pole at the folding node. The NMOS cascode mirror (M7 to M10) turns the folded current into a single-ended output at node `O1`, which drives the second stage (M11 with the PMOS load M12) at ten times the bias current.

The lossy integrator multiplies the OTA's input offset by `(Nh + Nc + Ns)/Ns`, which is 69 in the reference case. The sizing therefore starts from the offset. The input pair runs at 1 um and the PMOS current sources and the NMOS mirror at 2 um, with the current sources at a low gm/ID (10 and 8), which keeps their share of the offset small for their area. The PMOS gm/ID cannot go lower, because the cascode gate `PC` would then fall below what the bias sink MB3 needs at ss, -40 C and 1.62 V.

The cascode gates come from two diodes in their own branches, MB7 for the PMOS cascodes and MB4 for the NMOS cascodes. Each diode is sized so that its gate voltage is one saturation voltage and a margin above the gate drive of its cascode, taken with the cascode's body bias. The margin is 0.1 V on the PMOS side, where the headroom at 1.62 V is tight, and 0.2 V on the NMOS side. The PMOS cascodes run at a gate overdrive of at least 0.1 V at every corner, where the kit's `pfet_01v8` model holds. The Miller capacitor (a `cap_mim_m3_1` in its own cell `ota_cc`) has its bottom plate on `OUT`, and its top plate is tied to `O1` through a `res_xhigh_po_0p69` resistor at the value that cancels the second pole (design review O6).

| Device | Role | Size (W/L um, fingers) | Current |
|---|---|---|---|
| MB1 | bias diode | 2/1, 15 | `IBIAS` |
| MB2, MB3 | bias sinks for the PMOS diodes | 2/1, 15 | 10 uA each |
| MB6, MB7 | PMOS gate and cascode gate diodes | 5/2, 4 and 1/4, 8 | 10 uA each |
| MB5, MB4 | NMOS cascode gate branch | 5/2, 4 and 1/4, 1 | 10 uA |
| MT | tail | 2/1, 60 | 40 uA |
| M1, M2 | input pair (gates `INN`, `INP`) | 4/1, 34 | 20 uA each |
| M3, M4 | PMOS current sources | 5/2, 20 | 50 uA each |
| M5, M6 | PMOS cascodes | 5/0.25, 2 | 30 uA each |
| M7, M8 | NMOS cascodes | 2/0.5, 3 | 30 uA each |
| M9, M10 | NMOS mirror | 2/2, 4 | 30 uA each |
| M11, M12 | second stage | 2/0.5, 5 and 5/2, 40 | 100 uA |
| CC | Miller capacitor | 24.53 x 24.53 um, 1.22 pF | |
| RZ | zero resistor | 1.23 um, 3.9 kOhm | |

These sizes come from `yardsizer size reference` in the build of this release. The case lists the lengths and gm/ID values that the offset sizing may try for the pair, the PMOS current sources and the NMOS mirror, and the sizing prints its prediction for every pair at tt and 1.62 V:

| Pair | Threshold sigma of the pair | Weight | At the input |
|---|---|---|---|
| M1/M2 | 0.447 mV | 1.000 | 0.447 mV |
| M3/M4 | 0.586 mV | 1.137 | 0.666 mV |
| M9/M10 | 1.338 mV | 0.496 | 0.663 mV |
| M5/M6 | 5.238 mV | 0.037 | 0.194 mV |
| M7/M8 | 3.521 mV | 0.016 | 0.055 mV |
| total | | | 1.060 mV (73 mV at `OUT`) |

The weight is the transconductance of the pair over that of the input pair, or for a cascode the output conductance of the source below it over the same.

The kit draws the threshold of each finger on its own, so a device of m fingers has 1/sqrt(m) of the sigma of one finger. The schematic carries each device as one instance with `m`, which the kit would draw only once, so `tests/offset.test` gives every device `mult` equal to its finger count before it runs 40 samples. There the 40 samples gave 1.019 mV against the predicted 1.060 mV, and the 40 samples of the extracted layout in the sign-off gave 1.10 mV.

## Layout

The devices are drawn as finger strips, one subcell for each device, in lines whose width the generator chooses for the smallest outline. The input pair is interdigitated ABBA with a shared tail, inside its own p+ guard ring tied to `VSS`. Every pair row ends in two dummy fingers on each side, with their gates on `VSS` and their outer columns on `TAIL`. The PMOS devices sit in one n-well with an n+ tie ring on `VDD`, and a second p+ ring encloses the whole OTA. Where a line lies too far from the rings for the latch-up rules, a tap bar runs under it. The Miller capacitor lies under the transistor column in its own subcell (`ota_cc`). Every port is labelled on met2, and `TAIL` carries a plain label, so that a testbench can probe it.

`layout/check_guard` fails when the input pair has no closed, contacted ring of its own on `VSS` (`--alone`), or when the whole OTA has no such ring. The fault `guard_ring_removed` deletes the pair's ring from the generator and must be caught by that check. `layout/check_dummies` fails unless every pair row ends in exactly two transistors with their gates on `VSS` at each end.

The kit's stress model raises the threshold of a finger next to the end of its diffusion (15.9 mV for the end finger at the pair's bias). `pair_lod` measures the resulting offset on the pair alone at tt and 27 C, finger by finger with the `sa` and `sb` of the drawn rows, with and without the dummies. In the first sizing (12 fingers a side at 0.5 um), M1 held both ends of the row.

| Pair | With dummies | Without dummies |
|---|---|---|
| 12 fingers a side, 4/0.5 um, one row | 0.396 mV | 2.304 mV |
| this release, 34 fingers a side, 4/1 um, one row | 0.000 mV | 0.000 mV |

The pair of this release ends on M1 at one side and on M2 at the other, so its end fingers cancel even without dummies. The figures are from `tests/layout.test` in the build of this release.

## Results

The OTA benches run at the nine corners of the specification, at the two MiM corners and at 1.62 V and 1.8 V, on the netlist that Magic extracts with its capacitance. `ota_offset` runs 40 mismatch samples at tt and 1.62 V. The figures below are from `signoff run signoff/frontend.toml` on the build of this release.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| DC gain `a0_db` | at least 86 dB | 98.3 dB | ss, 125 C, 1.62 V |
| least DC gain over `OUT` = `VREF` +- 0.3 V `a0_swing_db` | at least 86 dB | 95.7 dB | ss, 125 C, 1.62 V |
| loop crossover `ugf_mhz` | at least 25 MHz | 31.2 MHz (53.3 MHz at most) | ss, 125 C, 1.62 V |
| phase margin `pm_deg` | at least 60 degrees | 47.7 degrees (53.7 at the nine corners) | tt, low R and C, 1.62 V |
| settling to 0.1% `settle_ns` | at most 50 ns | 54.4 ns (49.4 at the nine corners) | tt, low R and C, 1.62 V |
| tail drain-source voltage `tail_vds` | at least 0.15 V | 0.229 V | ss, -40 C, 1.62 V |
| OTA supply current `idd_ua` | at most 250 uA | 234 uA | ff, 125 C, 1.8 V |
| offset at `OUT` in 40 samples `out_offset_v` | within +-0.3 V | 0.199 V | sample 31 |

The 40 offset samples have a sigma of 76 mV at `OUT` (1.10 mV at the input) and a mean of 10.7 mV. The layout is 9681 um^2, and Magic extracts 1028 fF of wiring capacitance.

The phase margin and the settling time are missed, and both rows stay open in `signoff/pending`. The offset sizing puts large current sources on the folding node and the mirror node, and their capacitance brings the non-dominant poles to within a few times the crossover. With the zero resistor at cancellation, the corner with low R and C also moves the zero above the second pole, and the phase margin falls there by about 6 degrees below its value at the nine corners.

## Attempts on the phase margin

Each line is a sizing of the reference case with one change, run on the extracted layout at the corner with low R and C and 1.62 V, where the margin is least. The first four used gm/ID tables swept at 5 um, the others the tables at the finger widths. All kept the offset target.

| Change | Phase margin | Settling (ns) | Crossover at ss, 125 C (MHz) |
|---|---|---|---|
| cascode current 1 x `IBIAS`, second stage 6 x, PMOS cascode at 0.5 um | 37.1 | | 27.1 |
| cascode current 2 x | 42.4 | | 28.1 |
| cascode current 3 x | 43.7 | | 29.6 |
| cascode current 3 x, PMOS cascode at 0.25 um | 45.5 | | 29.7 |
| the same on the finger-width tables, NMOS mirror at gm/ID 8 | 47.3 | 63.0 (high R and C) | 30.8 |
| second stage 8 x | 46.8 | 52.2 (high R and C) | 30.9 |
| second stage 10 x (this release) | 47.7 | 54.4 | 31.2 |
| second stage 12 x, cascode current 2 x | 42.4 | 40.4 (high R and C), 65.4 (ss, 125 C) | 31.0 |
| the same with the crossover set at 1.3 times 25 MHz | 45.3 | 59.8 (ss, 125 C) | 28.7 |

On the schematic at tt and 1.62 V, a mirror at 0.5 um and a single finger gave 7 degrees more margin, and the pair at 0.5 um gave 8 degrees more, but both break the offset target. Offset cancellation in `sc_lowpass` would let the current sources shrink, and a compensation that feeds the Miller capacitor into the NMOS cascode node would lift the non-dominant pole. Neither is tried in this release.

## Limits of this release

- A pair large enough to need several rows is interdigitated in each row but not common-centroid across them.
- Magic extracts no `sa` and `sb`, so the sign-off benches do not see the stress effect. Only `pair_lod` does.
- The extraction holds capacitance only (Magic's `c` mode), without wire resistance.
- The settling of the integrator in phase 2 with its switches waits for `sc_lowpass`.
- The predicted DC gain runs 6 dB to 8 dB below the extracted bench, which `tests/predict.test` lists as a miss. Crossover, phase margin, tail voltage and supply current are within their bounds at the two corners that the test runs.
