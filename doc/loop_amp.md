# Loop amplifier

`loop_amp` is the single-stage amplifier of the `hall_bias` loop. It compares node `X` on `INP` with `VREF` on `INN` and integrates the difference on the mirror-gate capacitor `CG` at its output `G`, which drives the gate of the cascoded PMOS mirror. A rise of `X` raises `G`. `CG` belongs to `hall_bias` and is not part of the cell, so the testbench loads `G` with it. The netlist is `spice/loop_amp.spice`, which `yardsizer emit` fills from the `loop_amp` block of the case, and the layout comes from `layout/loop_amp.tcl`.

## Circuit

The input pair (`M1`, `M2`, `nfet_01v8`) has a tail of its own on each side (`MT1`, `MT2`) and the degeneration resistor `RD` between the two sources. No DC current flows in `RD`, so it sets the transconductance without using headroom. A signal `v` between the inputs drives `v/(RD + 2/gm1)` through `RD`, which adds to one drain current and takes the same from the other, so the transconductance to `G` is `2/(RD + 2/gm1)`. `RD` is 7.38 MOhm at tt and `gm1` about 9.3 uS, which gives 0.26 uS.

The drains fold into PMOS current sources (`MP1`, `MP2`) and PMOS cascodes (`MPC1`, `MPC2`). The left branch ends in a cascoded NMOS mirror (`MNC1`, `MN1`) whose gate is taken from the cascode's drain, and the right branch drives `G` against its copy (`MNC2`, `MN2`). Every branch of the pair reaches `G` at its full current, so the output is not divided by a mirror ratio (design review H1). Cascodes on both sides give the gain over the whole range of `G`.

A linear 0.26 uS would give only 0.23 uA for the 0.9 V between a discharged `X` and `VREF`. Two `nfet_01v8` diodes (`MD1`, `MD2`) across `RD` therefore conduct when the sources move far apart, and the pair then steers most of the tail current of both sides into one branch. Near balance the diodes are off. Their leakage adds 3% to the transconductance at ff and 125 C and nothing measurable at ss and -40 C.

The bias is the cell's own. `RB` from `VDD` feeds the NMOS diode `MBN` through `RN`, and the drop on `RN` sets the NMOS cascode gate `VNC`. `MBS` copies the current into the PMOS diode `MBP` through `RP`, whose drop sets the PMOS cascode gate `VPC`. With `X` discharged, the amplifier therefore sinks current from `G` and turns the reference device on, so the loop has no stable zero-current state. No start-up path is needed for it.

The clamp that the plan asks for, which would hold `G` just beyond the mirror's off point, is not part of this cell. It is not built in `hall_bias` either (see the Hall bias guide), so while the clock is absent `G` rises to the top of this cell's output range, about `VDD - 0.04 V` in `hall_bias` at tt.

## Ports

| Port | Direction | Description |
|---|---|---|
| `VDD`, `VSS` | supply | 1.8 V (1.62 V at the low supply) and ground |
| `INP` | input | non-inverting input, node `X` of `hall_bias` |
| `INN` | input | inverting input, `VREF` (0.9 V) |
| `G` | output | current into the mirror gate and `CG` |

The port order of the subcircuit and the layout is `VDD VSS INP INN G`.

## Figures

The `loop_amp` testbench holds the inputs at `VREF` and reads the figures below. `CG` and the input step come from `build/CASE/loop_amp.param`.

| Figure | Meaning |
|---|---|
| `gm_us` | current into `G` held at `VDD - 0.75 V` for 1 V at `INP`, from an AC run at 10 mHz |
| `gm_cg_per_s` | `gm_us` over `cg` (15 pF) |
| `a0_db` | least gain from `INP` to `G` at 10 mHz, with `G` held at `VDD - 1.1 V`, `VDD - 0.75 V` and `VDD - 0.4 V` by a servo on `INP` |
| `isource_ua`, `isink_ua` | current into and out of `G` held at `VDD - 0.75 V`, with `INP` at `VREF + step` (at most `VDD`) and at `VREF - step` (at least 0 V) |
| `imax_ua` | the lesser of `isource_ua` and `isink_ua` |
| `idd_ua` | VDD current at balance |

The gate range follows `VDD`, because the mirror gate sits a PMOS source-gate voltage below it (0.7 V to 1.4 V at 1.8 V). The servo is an ideal gain of 1000 from the level to `INP`, filtered by a pole at 0.16 nHz, so it sets the operating point and is open at 10 mHz. The testbench prints no figure when `G` is more than 10 mV from a level, when the gain or the transconductance has the wrong sign, or when an output current flows the wrong way.

The step is 0.9 V, the difference between a discharged `X` and `VREF` at start-up. A 100 mV step would read the linear range, about 25 nA, and not the largest current.

The figures below come from `signoff sim signoff/frontend.toml loop_amp` on the extracted netlist at the nine corners and at 1.62 V and 1.8 V.

| Figure | Row | Least | Where | Greatest | Where | tt, 27 C, 1.8 V |
|---|---|---|---|---|---|---|
| `gm_us` | | 0.239 uS | ss, 125 C, 1.62 V | 0.257 uS | ss, -40 C, 1.8 V | 0.250 uS |
| `gm_cg_per_s` | at most 2e4 /s (`loop_amp_gm_cg`) | 15900 /s | ss, 125 C, 1.62 V | 17200 /s | ss, -40 C, 1.8 V | 16700 /s |
| `a0_db` | at least 40 dB (`loop_amp_a0`) | 40.1 dB | ss, 125 C, 1.8 V | 47.4 dB | ff, -40 C, 1.8 V | 45.0 dB |
| `isource_ua` | | 0.31 uA | ss, -40 C, 1.62 V | 0.90 uA | ff, 125 C, 1.8 V | 0.84 uA |
| `isink_ua` | | 0.35 uA | ss, -40 C, 1.62 V | 0.72 uA | ff, 125 C, 1.8 V | 0.45 uA |
| `imax_ua` | at least 0.3 uA (`loop_amp_imax`) | 0.31 uA | ss, -40 C, 1.62 V | 0.72 uA | ff, 125 C, 1.8 V | 0.45 uA |
| `idd_ua` | | 2.59 uA | ss, -40 C, 1.62 V | 3.57 uA | ff, 125 C, 1.8 V | 3.31 uA |

The schematic reads the same figures within 0.01 dB and 0.1%, because every figure is taken at DC or at 10 mHz.

The rows leave out the two MiM corners, because `CG` lies in `hall_bias` and those corners move it together with the resistors of this cell. At `tt_caplow` (resistors and MiM capacitors low) and 1.8 V, `RD` is lower and the transconductance reads 0.293 uS, which is 19600 /s on 15 pF but 23000 /s on a `CG` 15% low. In `hall_bias` the gate of the mirror carries about 37 pF of output gates through the short filter resistor as well as its own `CG`, and `yardsizer size` holds the transconductance over that capacitance below 1.9e4 /s at every corner, the two MiM corners included (1.44e4 /s at most in the reference case). The gain reads 44.3 dB there and the largest current 0.52 uA, and at `tt_caphigh` the figures are 0.218 uS, 45.5 dB and 0.39 uA (0.34 uA at 1.62 V).

## Design numbers

| Requirement | Source | Design |
|---|---|---|
| `gm_a/CG` at most 2e4 /s on 15 pF | phase margin of the `hall_bias` loop at 4 MHz | 0.26 uS from `RD` (1000 um of `res_xhigh_po_0p35`) |
| gain at least 40 dB over the range of `G` | finite-gain term of `Ih` (design review H3) | folded cascode with cascoded NMOS mirror |
| largest current at least `CG` x 1 V / 50 us, 0.3 uA | start-up slew of `G` (design review H1) | tails of 0.41 uA each at tt, steered into one branch through `MD1` and `MD2` |
| own bias | no stable zero-current state of the loop | `RB` and `RN` from `VDD`, 0.56 uA at tt |

The margins on the gain (0.1 dB at ss and 125 C) and on the current (0.01 uA at ss, -40 C and 1.62 V) are small. The gain at hot corners is least at the top of the range, where the PMOS source and cascode share 0.4 V (40.1 dB there at ss, 125 C and 1.8 V, against 48 dB at the bottom and 49 dB in the middle of the range). The current is least at the low supply, where the bias, set by a resistor from `VDD`, is lower and `INP` can rise only to `VDD`.

## Layout

The cell measures 64.4 um x 95.2 um (6157 um2 in the sign-off). Every transistor is a finger strip in its own subcell, packed into lines as in `clockgen`, with a tap bar under every line and the PMOS lines in one n-well. The four resistors are snakes from the kit's generator (`sky130_fd_pr__res_xhigh_po_0p35`) in a row under the transistors, each with an even number of legs of at most 25 um so that both ends come out at its bottom, over a met2 bus for each of their nets. The kit's LVS counts 0.13 um for each leg and 1.07 um for the ends on top of the drawn legs, so the generator shortens the legs by that much. Every net that reaches more than one line, and every resistor net, runs on a met3 trunk on the left. A contacted p+ ring on `VSS` encloses the whole cell, and every port is labelled on its met2 bus. `make check-guard` checks the ring as follows:

    layout/check_guard build/reference/loop_amp.mag --cell loop_amp --devices '*' --net VSS

## Resizing

The sizes are in the `loop_amp` block of the case.

| Key | Meaning |
|---|---|
| `cg` | gate capacitor in the testbench, in F |
| `step` | input step of the current figures, in V |
| `resistors` | length in um at 0.35 um width of `rb`, `rn`, `rp` and `rd` |
| `sizes` | width and length in um and finger count `m` of each role |

| Role | Devices |
|---|---|
| `pair` | input pair `M1`, `M2` |
| `tail` | tails `MT1`, `MT2` |
| `clamp` | diodes `MD1`, `MD2` across `RD` |
| `fold` | PMOS current sources `MP1`, `MP2` |
| `pcasc` | PMOS cascodes `MPC1`, `MPC2` |
| `ncasc` | NMOS cascodes `MNC1`, `MNC2` |
| `nmirror` | NMOS mirror `MN1`, `MN2` |
| `nbias` | bias diode `MBN` and its copy `MBS` |
| `pbias` | PMOS bias diode `MBP` |

To lower the transconductance, you lengthen `rd`. To raise the largest current, you add `tail` fingers and the same share of `fold` fingers, which lowers the gain at the top of the range. After a change, run `make`, then `signoff run signoff/frontend.toml --only drc,lvs,pex` and `signoff sim signoff/frontend.toml loop_amp`.
