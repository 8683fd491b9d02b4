# Core layout

The drawn core (`stivra_core`) is built by one Magic script, `layout/stivra_core.tcl`. It places the kit's device generators in rows, each device in its own guard ring, and draws every wire between them. `make layout` runs it under the kit's magicrc and writes `build/gds/stivra_core.gds`, then runs `layout/stivra_core_extract.tcl`, which extracts that GDS for simulation. `make layout-png` redraws the picture below.

![Core layout](stivra_core_layout.png)

The picture shows the drawn layers of `build/gds/stivra_core.gds` as built on 2026-12-24, with metal2 in orange and metal3 in teal.

## Floorplan

The rows are stacked from the bottom up as follows.

| Rows | Contents |
|---|---|
| 7 | NMOS unit array: the two sinks and the sink reference |
| 1 | resistor array: R_ref, R_x and R_S, with a dummy at each end |
| 1 | output PMOS M_P and M_N, sink cascodes, sink correction pair, the MIM capacitors on gp, gn, PG (two of 30 um by 30 um), OUTP and OUTN |
| 1 | common-mode DDA, DAC bit inverters and steering switches |
| 2 | driver amplifiers A_P and A_N, one row each |
| 9 | PMOS unit array on PG: top sources, PG mirrors, DDA tail source and DAC units |
| 2 | bias lines, the reference amplifier and its cascodes, the power-down devices |

Everything that touches A and B sits between the resistor array and the top of the PMOS array, which keeps their trunks short.

Every device row has a wiring channel above it. Each source, drain, gate bar and guard ring gets a via and a metal2 stub that rises to its net's metal3 track in that channel, and the tracks of every net that spans more than one channel meet a vertical metal2 trunk at the left edge. Metal4 is used only to bring the MIM top plates out. Tracks and trunks are 0.34 um wide on a 1 um pitch, and the supplies run on them like any other net, which is enough for the 0.3 mA that the core draws.

The core measures 268.7 um by 388.4 um (104,340 um2 as signoff gives it).

## Matching

The resistor array holds 37 straight units of res_high_po, 2.85 um by 20.66 um, side by side under one guard ring, exactly as the generator draws them. From left to right the order is a dummy, R_ref units 1 to 9, R_x units 1 to 7, the two R_S units, R_x units 8 to 15, R_ref units 10 to 18 and a dummy. R_S thus sits on the centre line of the array with R_ref split evenly around it. Chain neighbours meet at the same end and are joined by metal1. Only the two links that cross the centre (rr9 and rx7) and the ends that leave the array go through the wiring channels. Both ends of each dummy are on VSS.

The PMOS array is made of one unit, a 2 um by 1 um finger on PG. Every drain strip carries two fingers, and a device with an odd finger count takes one single-finger drain at the left end of a row. The top sources fill six rows of 104 fingers, three below and three above the middle rows, and their drain strips alternate between A and B. Each row starts on the other net than the row below it, so A and B share a centroid in both directions. The three middle rows hold the reference, VCMD and sink-reference mirrors, the DDA tail source, the cascode bias leg and the DAC units, each spread evenly along the rows. The array has no dummy fingers, because a finger with its drain and source on VDD and its gate on PG is not dropped by LVS.

| Device | Fingers | Device | Fingers |
|---|---|---|---|
| Xtopa, Xtopb | 312 each | Xpca | 10 |
| Xmref, Xmcmd | 39 each | Xptl | 8 |
| Xmsnk | 156 | DAC units | 1, 2, 4, 8, 16 |

The sinks and their reference are built the same way from a 1 um by 8 um NMOS finger: 78 fingers for each sink and 40 for the reference, spread over seven rows of 28.

Input pairs, mirrors and loads that must match are drawn as one multi-finger device with the fingers interleaved. The driver amplifiers' input pairs use 16 fingers in the order ABBA four times, the fold sources and the NMOS mirrors ABBA, and the reference amplifier's pair and load ABBA as well. The DDA's two pairs share one 8-finger device in the order p1 r1 r2 p2 p2 r2 r1 p1, so all four devices have one centroid, and its tails and loads are interleaved too. Where the schematic draws one wide finger, the layout splits the device into fingers of the same width as the mirror it belongs to (for example the IB diode and the nbias leg in 4 um fingers at L = 8 um). M_P and M_N are drawn in 24 fingers of 10 um, each in its own n-well tied to its source (A or B).

## Pins

Every port of the schematic and the inner nets that benches probe are labelled in the top cell, on the net's metal2 trunk or, for a net with one track only, on that metal3 track.

| Kind | Nets |
|---|---|
| Ports | VDD VSS VREF IB PD INP INN VCMD OFS0 OFS1 OFS2 OFS3 OFS4 OUTP OUTN |
| Probed inner nets | A B gp gn ref yref nc PG nb nbias pbc vcasc sp sn |

The body of every NMOS and of the resistor array is the substrate, which is tied to VSS only.

## Extraction for simulation

Magic extracts each finger as a device of its own, which gives 1360 instances of the kit's models. In ngspice each instance carries its own copy of the binned models, and one extracted core took 34 s and 1.4 GB for an operating point, against 0.7 s and 120 MB for the schematic. `layout/stivra_core_extract.tcl` therefore extracts the GDS with Magic, with capacitance, and merges the parallel fingers of each device into one instance with `m` and `mult` (138 devices). Each instance keeps the drawn finger size, and `mult` scales its mismatch with the number of fingers, as the kit's model expects. On a single core at tt the operating point of the merged netlist agrees with the unmerged one to six digits (OUTP 0.936443 V, VCMD 1.27943 V, PG 0.813028 V). The same script sorts the wire capacitors and numbers them again, because Magic writes them in a different order at each extraction (see the note on the extraction order). `signoff/stivra_core.toml` names it as the extracted netlist, and signoff checks that it matches the schematic and holds Magic's capacitance.

## Results

Every figure below comes from `signoff run signoff/stivra_core.toml -j 3` on 2026-12-24 (SIGNOFF PASS), on the extracted layout.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| DRC, Magic full rules | 0 errors |
| LVS, Magic and Netgen | match |
| Planted layout fault (tests/faults/layout_dda_gate.patch) | caught by LVS |

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output impedance of each side (core_output_impedance) | at least 1 MOhm | 1.66 | 1.25 | 1.68 |

The row takes the worst of ten cases (each side at rest, and with +50 and -50 uA of DC load current at OFS 0 and 31), with 200 fF on each output for the route to the macro edge. The core's own output capacitors (about 0.65 pF each) and its wiring set most of it. The at-rest figures before those capacitors were drawn were 3.99, 4.92 and 2.82 MOhm.

## Common-mode loop margin

The schematic carried estimated wire loads (Cw_*), among them 200 fF on each output for a route of about 1 mm to the macro edge. They were deleted with the layout, because the drawn core replaces them and an ideal capacitor fails LVS, and the route to the edge now stands in the top netlist. Without that load the common-mode loop of the drawn core fell to 39 deg at ss_cold at rest and 36 deg with one output device at 130 uA, because above the driver loops' crossover the wiring on A and B (about 480 fF each) loads the outputs. The core now carries a MIM capacitor of 18 um by 18 um on each output, which sets the common-mode crossover below the driver loops'. The stability bench on the extracted core (`signoff sim signoff/stivra.toml stability -j 3`, 2026-12-24) gives at least 67.9 deg for the common-mode loop and 60.7 deg for each driver loop, worst over the swing and trim-end cases. Its core deck holds the core alone, without the 200 fF route, which would only add margin. Its whole-macro deck holds the route, lpf2 and the rest of the top.

## Not done

Antenna and density rules are not run by signoff for this block. The schematic keeps its own estimates of ad, as, pd and ps, and its finger counts, rather than those of the drawn geometry. The extracted netlist carries no wire resistance, because the block is extracted with capacitance only.
