`timescale 1ns / 1ps
// Stivra sequencer: steps the two capacitor arrays through the 32-entry sine table.
// EN is synchronised, then the macro waits 32 clocks with the integrator held in reset
// before k starts counting on rising CLK edges. A period is always finished, and after
// the last one the driver is kept on for 32 more clocks with the arrays idle, so the
// filters' tail reaches the load. clk_lost (also the power-on reset) forces IDLE at once.
module stivra_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       clk_lost,
    output logic [7:0] act_p,
    output logic [7:0] idle_p,
    output logic [7:0] act_n,
    output logic [7:0] idle_n,
    output logic       rst,
    output logic       pd
);

  typedef enum logic [1:0] {IDLE = 2'd0, WAIT = 2'd1, RUN = 2'd2, DRAIN = 2'd3} state_t;

  state_t     state, state_next;
  logic [4:0] k, k_next;
  logic [1:0] en_sync;
  logic       en_s;

  assign en_s = en_sync[1];

  // thermometer code of min(k, 16 - k) for one half period
  function automatic logic [7:0] segments(input logic [3:0] step);
    logic [4:0] depth;
    depth = (step <= 4'd8) ? {1'b0, step} : 5'd16 - {1'b0, step};
    return 8'((16'd1 << depth) - 16'd1);
  endfunction

  function automatic logic [15:0] pattern(input state_t s, input logic [4:0] step);
    logic [7:0] p, n;
    p = 8'd0;
    n = 8'd0;
    if (s == RUN) begin
      if (!step[4]) p = segments(step[3:0]);
      else          n = segments(step[3:0]);
    end
    return {p, n};
  endfunction

  function automatic logic reset_level(input state_t s, input logic [4:0] step);
    return (s != RUN) || (step[3:0] == 4'd0);
  endfunction

  // next step
  always_comb begin
    state_next = state;
    k_next     = k + 5'd1;
    case (state)
      IDLE: begin
        k_next = 5'd0;
        if (en_s) state_next = WAIT;
      end
      WAIT: begin
        if (!en_s) begin
          state_next = IDLE;
          k_next     = 5'd0;
        end else if (k == 5'd31) begin
          state_next = RUN;
        end
      end
      RUN: begin
        if (k == 5'd31 && !en_s) state_next = DRAIN;
      end
      DRAIN: begin
        if (k == 5'd31) begin
          if (en_s) state_next = RUN;
          else      state_next = IDLE;
        end
      end
    endcase
  end

  // EN synchroniser
  always_ff @(posedge clk or posedge clk_lost) begin
    if (clk_lost) en_sync <= 2'b00;
    else          en_sync <= {en_sync[0], en};
  end

  // state and phase
  always_ff @(posedge clk or posedge clk_lost) begin
    if (clk_lost) begin
      state <= IDLE;
      k     <= 5'd0;
    end else begin
      state <= state_next;
      k     <= k_next;
    end
  end

  // Each line is the AND of a rising-edge flop holding this step's value and a
  // falling-edge flop holding the next step's. A line therefore rises only on a
  // rising edge and falls half a clock early, which gives break-before-make, and
  // only one input of each AND moves at any edge.
  logic [15:0] seg_rise, seg_fall;
  logic        rst_rise, rst_fall, pd_rise;

  always_ff @(posedge clk or posedge clk_lost) begin
    if (clk_lost) begin
      seg_rise <= 16'd0;
      rst_rise <= 1'b1;
      pd_rise  <= 1'b1;
    end else begin
      seg_rise <= pattern(state_next, k_next);
      rst_rise <= reset_level(state_next, k_next);
      pd_rise  <= (state_next == IDLE);
    end
  end

  always_ff @(negedge clk or posedge clk_lost) begin
    if (clk_lost) begin
      seg_fall <= 16'd0;
      rst_fall <= 1'b1;
    end else begin
      seg_fall <= pattern(state_next, k_next);
      rst_fall <= reset_level(state_next, k_next);
    end
  end

  logic [15:0] active, idle;
  assign active = seg_rise & seg_fall;
  assign idle   = ~seg_rise & ~seg_fall;

  assign act_p  = active[15:8];
  assign act_n  = active[7:0];
  assign idle_p = idle[15:8];
  assign idle_n = idle[7:0];
  assign rst    = rst_rise & rst_fall;
  assign pd     = pd_rise;

endmodule
