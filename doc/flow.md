# Sequencer in the stock flow

The sequencer (`rtl/stivra_seq.sv`) is taken to a routed block by the kit's stock OpenROAD flow on sky130hd.
`flow/run.sh` runs the flow's own Makefile from a work folder of ours with `flow/config.mk` and `flow/constraint.sdc`, then times the routed block once at each corner with `flow/corner_sta.tcl`.
`make flow` works in `build/flow/`, and the flow bench (`benches/signoff/flow.sh`, row `flow` of `signoff/stivra.toml`) works in its own run folder.
The flow is started from the work folder because some of its steps write beside themselves and `$FLOW_HOME` is read-only for us.

```
bash flow/run.sh build/flow        # or make flow
```

## Set-up

Synthesis reads the SystemVerilog through slang (`SYNTH_HDL_FRONTEND = slang`).
The floorplan is sized by utilisation (30%, square, 4 um margin) with a placement density of 0.55, which gives a die of 7517 um2 for 282 cells.
The detailed router has a fixed seed (`OR_SEED = 1`), the flow runs on two threads, and four runs in different folders gave byte-identical `6_final.def` and `6_final.v`.
Every run starts from an empty work folder.

The flow repairs both corners in one session:

| Corner | Liberty (sky130_fd_sc_hd/lib) | Why |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60.lib | ss at 1.60 V and 100 C, just beyond the slow end of the specification (1.62 V, 85 C) |
| fast | sky130_fd_sc_hd__ff_n40C_1v95.lib | ff at 1.95 V and -40 C, the kit's highest voltage, 30 mV under the top of the supply (1.98 V) |

## Constraints

| Item | Value | Reason |
|---|---|---|
| clk | 625 ns (1.6 MHz) | CLK is 32 times the 50 kHz output |
| Derate | early 0.95, late 1.05 on cells and nets | the specification's 5% |
| en input delay | 125 ns (a fifth of the period) | en comes from the macro's pin, on the same die |
| Output delay | 125 ns on every output | the outputs go to the generator's switches |
| clk_lost | max delay 31.25 ns from the pin, no hold check | asynchronous reset, see below |
| Drive and load | buf_2 on the inputs, 20 fF on the outputs | |
| HOLD_SLACK_MARGIN | 0.1 ns | the fast view stops at 1.95 V |
| SETUP_SLACK_MARGIN | 0 | setup has 29 ns in hand |

The design has rising-edge registers (synchroniser, state, k and the rising half of each line) and falling-edge registers (the falling half of each line and of rst).
Paths into the falling-edge registers get half a clock, and outputs that leave a falling-edge register get the half clock after it, which at 625 ns is still far more than needed.

clk_lost comes from the clock monitor and the power-on reset and is asynchronous to clk.
On its release en_sync[1] is still 0, so every register except en_sync[0] loads its reset value again, and en_sync[0] only takes the asynchronous en one clock early or late.
The release can therefore fall anywhere in the clock, and only the assertion is bounded (set_max_delay -ignore_clock_latency with set_false_path -hold).
The bound is there to keep the reset tree short and has about 29 ns to spare.

The hold margin covers the 30 mV between the fast view and the top of the supply.
The kit's ff views at 1.76 and 1.95 V differ by 16% in the clock-to-output delay of a dfrtp_1, so 30 mV is worth about 2.5% of cell delay, or about 5 ps on the shortest hold path, and 100 ps leaves far more than that.
With this margin the flow found no hold violation to repair.

The port budgets count from the clock at the pin, not from the tree's mean arrival.
The tree's latency is 0.25 ns at fast and 0.7 ns at slow against budgets of 125 ns, so the SDC need not be read again after clock tree synthesis, and the flow's own timing repair after the tree is kept.

## Timing at each corner

`flow/corner_sta.tcl` opens `6_final.odb` in a new session with one corner's Liberty alone, reads the SDC and the flow's extracted `6_final.spef`, propagates the clock and writes the worst setup and hold slack with their paths to `sta/slow.rpt` and `sta/fast.rpt`.
The flow has one set of RCX rules, so both corners use the same parasitics.
check_setup is clean at both corners.

## Results

From `signoff sim signoff/stivra.toml flow --out build/signoff/me-flow`, 2026-12-23, on the routed and extracted layout, after the testbench's clock-stop case moved its reset release off the clock edge. The run took about 2 minutes.

| Figure | Value |
|---|---|
| route_violations | 0 |
| worst_slack_ns | 0.2091 |
| setup_slack_slow_ns | 29.53 |
| hold_slack_slow_ns | 0.6811 |
| setup_slack_fast_ns | 30.535 |
| hold_slack_fast_ns | 0.2091 |
| cell_count (without fill) | 282 |
| area_um2 (cells without fill) | 2423.6 |
| gate_failures | 0 |
| gate_unknown_outputs | 0 |

The worst setup slack at both corners is the bound on clk_lost, and the worst clocked setup path (a falling-edge register to rst) has 185 ns.
The worst hold path is the synchroniser, en_sync[0] to en_sync[1], with 0.209 ns at fast.
The detailed router found 50 violations after its first pass and none after its sixth.
The flow's own final report, with both corners in one session, gave 29.53 ns of setup and 0.207 ns of hold slack.

## Gate-level run

The bench also runs the sequencer testbench (`benches/signoff/stivra_seq_tb.sv`) in Icarus on the flow's final netlist `6_final.v`, which has the clock tree and the port and repair buffers.
The cells come from the kit's models in `sky130_fd_sc_hd/verilog` (`primitives.v` and `sky130_fd_sc_hd.v`), compiled with `-g2012 -DFUNCTIONAL -DUNIT_DELAY=#1`.
A unit delay on each cell keeps the clock tree and the reset buffers in their order, so no register sees a new value in the time step of its own edge.

The run gives 0 failures and 0 unknown outputs. The rows sequencer_gate_bench and sequencer_gate_reset hold the two figures at 0.
Its first run gave 186 failures, all after the clock-stop case, because the testbench released clk_lost in the time step of a rising edge, which the RTL takes and the netlist misses behind its reset buffers (`doc/notes/gate-level-reset-release.md`).
The testbench now releases it a quarter clock after the edge.
