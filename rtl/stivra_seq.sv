`timescale 1ns / 1ps
// Stivra sequencer: steps the two capacitor arrays through the 32-entry sine table.
// EN is synchronised, then the macro waits 32 clocks with the integrator held in reset
// before k starts counting on rising CLK edges. A period is always finished, and after
// the last one the driver is kept on for 32 more clocks with the arrays idle, so the
// filters' tail reaches the load. clk_lost (also the power-on reset) forces IDLE at once.
// The output guard's fault line is sampled at the end of every period in RUN, and when it
// has stood for TRIP_PERIODS samples in a row the macro drops to IDLE and stays there until
// EN falls.
module stivra_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       clk_lost,
    input  logic       fault,
    output logic [7:0] act_p,
    output logic [7:0] idle_p,
    output logic [7:0] act_n,
    output logic [7:0] idle_n,
    output logic       rst,
    output logic       pd
);

  typedef enum logic [1:0] {IDLE = 2'd0, WAIT = 2'd1, RUN = 2'd2, DRAIN = 2'd3} state_t;

  // Three samples, so that one disturbed period never trips it, and the count fits in two bits
  localparam int TRIP_PERIODS = 3;

  state_t     state, state_next;
  logic [4:0] k, k_next;
  logic [1:0] en_sync;
  logic       en_s;
  logic [1:0] fault_sync;
  logic       fault_s;
  logic [1:0] fault_count, fault_count_next;
  logic       tripped, tripped_next;
  logic       trip;

  assign en_s    = en_sync[1];
  assign fault_s = fault_sync[1];

  // guard: consecutive period-end samples in RUN
  // The count holds through a drain that EN cuts short, so toggling EN does not clear it.
  assign trip = (state == RUN) && (k == 5'd31) && fault_s && (fault_count == 2'(TRIP_PERIODS - 1));

  always_comb begin
    fault_count_next = fault_count;
    if (state == IDLE || trip)          fault_count_next = 2'd0;
    else if (state == RUN && k == 5'd31) fault_count_next = fault_s ? fault_count + 2'd1 : 2'd0;
    tripped_next = trip || (tripped && en_s);
  end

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
        if (en_s && !tripped) state_next = WAIT;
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

    // a trip skips the drain, as a lost clock does
    if (trip) begin
      state_next = IDLE;
      k_next     = 5'd0;
    end
  end

  // EN and fault synchronisers
  always_ff @(posedge clk or posedge clk_lost) begin
    if (clk_lost) begin
      en_sync    <= 2'b00;
      fault_sync <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], en};
      fault_sync <= {fault_sync[0], fault};
    end
  end

  always_ff @(posedge clk or posedge clk_lost) begin
    if (clk_lost) begin
      fault_count <= 2'd0;
      tripped     <= 1'b0;
    end else begin
      fault_count <= fault_count_next;
      tripped     <= tripped_next;
    end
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
