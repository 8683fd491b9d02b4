// Co-simulation wrapper for ngspice's d_cosim with Icarus
`timescale 1ns / 1ps

module stivra_seq_cosim (
    input  logic [3:0]  in,     // clk, en, clk_lost, fault
    output logic [31:0] lines,  // act_p[0..7], idle_p[0..7], act_n[0..7], idle_n[0..7]
    // ivlng stalls on an output port wider than 32 bits, so rst and pd have a port of their own.
    output logic [1:0]  control // rst, pd
);
  logic [7:0] act_p, idle_p, act_n, idle_n;

  stivra_seq sequencer (
      .clk     (in[3]),
      .en      (in[2]),
      .clk_lost(in[1]),
      .fault   (in[0]),
      .act_p   (act_p),
      .idle_p  (idle_p),
      .act_n   (act_n),
      .idle_n  (idle_n),
      .rst     (control[1]),
      .pd      (control[0])
  );

  // d_cosim maps a port's nodes from its most significant bit down, so the lines are
  // bit-reversed to read in netlist order (ACTP0 first).
  for (genvar i = 0; i < 8; i++) begin : g_order
    assign lines[31 - i] = act_p[i];
    assign lines[23 - i] = idle_p[i];
    assign lines[15 - i] = act_n[i];
    assign lines[7 - i]  = idle_n[i];
  end
endmodule
