# Clock generator

`clockgen` turns the 50% clock `CLK` into the two non-overlapping phases of the switched-capacitor blocks. Both `hall_bias` and `sc_lowpass` hold one of their own. It is built from the project's own inverters and NAND gates, and no kit standard cell is used. The netlist is `spice/clockgen.spice`, which `yardsizer emit` fills with the sizes of the case, and the layout comes from `layout/clockgen.tcl`.

## Circuit

Two NAND gates are cross-coupled through their phase chains. The phase-1 NAND takes `CLK` and the inverse of `P2`, and the phase-2 NAND takes the inverted clock and the inverse of `P1`. A phase can therefore start only after the other phase has fallen and its edge has run through the whole chain of the starting phase. That chain sets the non-overlap gap.

Each chain holds, in this order, an inverter after the NAND, the delay inverters, a tap `E1` (`E2`), the advance inverters and the output stage. `P1B` is driven from the end of the chain, and `P1` from one more inverter. `P1AB` is a NAND of the tap and `P1`, and `P1A` is its inverse. The advanced phase therefore rises together with `P1`, after `P2` has fallen, and it falls as soon as the clock edge reaches the tap, which is the advance chain ahead of `P1`. The top-plate switches open on `P1A` and `P2A` before the bottom-plate switches open on `P1` and `P2`.

The gap is about the delay of the whole chain, and the advance is about the delay of the advance inverters. The delay and advance inverters have long channels so that their own gate capacitance, not only the wiring, sets their delay. Their timing still depends on the 16 fF to 34 fF of wiring that each node of a chain carries in the layout, so the figures below are taken on the extracted netlist. The schematic alone gives a gap of 3.17 ns and an advance of 0.72 ns at tt, 27 C and 1.8 V, against 5.25 ns and 1.56 ns extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| `VDD`, `VSS` | supply | 1.8 V (1.62 V at the low supply) and ground |
| `CLK` | input | 50% clock, 8 MHz nominal, also run at 4 MHz |
| `P1`, `P2` | output | phases 1 and 2, high while their switches are closed |
| `P1B`, `P2B` | output | complements of `P1` and `P2`, for the PMOS halves of the transmission gates |
| `P1A`, `P2A` | output | advanced phases for the top-plate switches, falling before `P1` and `P2` |
| `P1AB`, `P2AB` | output | complements of `P1A` and `P2A` |

The port order of the subcircuit and the layout is `VDD VSS CLK P1 P1B P1A P1AB P2 P2B P2A P2AB`.

## Timing

The `phases` testbench drives `CLK` with 0.2 ns edges, loads every output with `cload`, skips one clock period and measures two whole periods at 8 MHz and at 4 MHz. Edges are taken where they cross half the supply.

| Figure | Meaning |
|---|---|
| `gap_min_ns` | least time from `P1` falling to `P2` rising and from `P2` falling to `P1` rising |
| `gap_max_ns` | greatest of the same times |
| `advance_min_ns` | least time from `P1A` falling to `P1` falling and from `P2A` falling to `P2` falling |

The testbench prints no figure when a measured edge is missing, or when `P1` or `P1A` is above half the supply at any time while `P2` or `P2A` is, because an overlap would otherwise be read as a gap of nearly a whole period.

The load is 100 fF on every output. A 10 um x 0.35 um `pfet_01v8_lvt`, the PMOS half of a transmission gate at the shortest length the kit allows for it, has 26 fF of gate capacitance when on (8.7 fF for a 10 um x 0.15 um `nfet_01v8_lvt`). Three such switches on one phase and 20 fF of wiring give 100 fF.

The figures below come from `signoff sim signoff/frontend.toml phases --at vdd=1.62,1.8` on the extracted netlist at the nine corners.

| Figure | Row | Least | Where | Greatest | Where |
|---|---|---|---|---|---|
| gap | at least 1 ns (`clock_gap`), at most 12.5 ns (`clock_gap_max`) | 4.62 ns | ff, -40 C, 1.8 V | 7.70 ns | ss, -40 C, 1.62 V |
| advance | at least 0.3 ns (`clock_advance`) | 1.38 ns | ff, -40 C, 1.8 V | 2.25 ns | ss, -40 C, 1.62 V |

At tt, 27 C and 1.8 V the gap is 5.25 ns and the advance 1.56 ns. The gap uses at most 12.3% of the 62.5 ns half period at 8 MHz. The least and greatest gap of one run differ by less than 0.11 ns between the two directions and the two clocks. The 1 ns floor of `clock_gap` leaves room for the edges of the switch gates and for the skew of one inverter between a phase and its complement. The 0.3 ns floor of `clock_advance` keeps the top-plate switch open before the bottom-plate switch begins to open.

## Layout

The cell measures 33.4 um x 92.0 um (3100 um2 in the sign-off). Every transistor is a finger strip in its own subcell. The NMOS strips are packed into lines at the bottom of the cell and the PMOS strips into lines inside one n-well above them, in the order of the netlist, so that the stages of a chain sit side by side. Each line has a contacted tap bar under it (p+ on `VSS` under NMOS lines, n+ on `VDD` under PMOS lines) and one met2 bus for each of its nets above it. A net that appears in more than one line runs on a met3 trunk. A contacted p+ ring on `VSS` encloses the whole cell. Every port is labelled on its met2 bus. `make check-guard` checks the ring as follows:

    layout/check_guard build/reference/clockgen.mag --cell clockgen --devices '*' --net VSS

## Resizing

The sizes are in the `clockgen` block of the case.

| Key | Meaning |
|---|---|
| `load` | load on every output in the testbench, in F |
| `delay_stages` | pairs of delay inverters before the tap, at least 1 |
| `advance_stages` | pairs of advance inverters after the tap, at least 1 |
| `sizes` | width and length in um and finger count `m` of the NMOS (`n`) and PMOS (`p`) device of each role |

| Role | Devices |
|---|---|
| `logic` | clock inverter, inverters after the NANDs, before the `P1` and `P2` drivers and in the feedback |
| `nand` | the two cross-coupled NAND gates (each series NMOS has the `n` size) |
| `delay` | delay inverters |
| `advance` | advance inverters |
| `driver` | output inverters of `P1`, `P1B`, `P1A` and their phase-2 copies |
| `gate` | NAND gates that drive `P1AB` and `P2AB` |

To lengthen the gap, you add delay stages or lengthen the delay inverters. To lengthen the advance, you do the same with the advance inverters, which lengthens the gap as well. For a heavier load, you widen `driver` and `gate` together, so that a phase and its advanced copy keep similar edges. After a change, run `make`, then `signoff run signoff/frontend.toml --only drc,lvs,pex` and `signoff sim signoff/frontend.toml phases --at vdd=1.62,1.8`.
