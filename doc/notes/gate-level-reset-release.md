# Gate-level testbench: clk_lost released on a rising edge

The routed netlist (`6_final.v`) ran the sequencer testbench on the kit's functional cell models with a unit delay and gave 186 failures and no unknown outputs (`signoff sim signoff/stivra.toml flow --out build/signoff/flow-run`, 2026-12-23).
Every failure comes after the clock-stop case, and the netlist runs exactly one clock behind the testbench's model from the restart to the end.

The testbench releases clk_lost in the same time step as a rising edge of clk.
In RTL the model and the design both see the release before the edge and take it, but in the netlist the release reaches the registers through three buffers, so the edge comes first and is ignored.
The first EN sample then lands one clock later, which is the synchroniser's normal uncertainty, and the design is right either way.
The functional models without a unit delay give the same 186, because the reset still passes through the buffers after the clock edge.

The fix is in the testbench, whose clock-stop case now releases clk_lost a quarter clock after the edge (`#(HALF / 2);` between `clocks(4);` and `clk_lost = 1'b0;`).
A release on the edge is a recovery violation in silicon as well, so no case of the design is lost.
With that line the same netlist gives 0 failures and 0 unknown outputs, and the RTL 0 and 0 (`bash benches/signoff/seqbench.sh`).
