// Self-checking testbench of stivra_seq. A cycle model of the intended sequence runs
// beside the design and both are compared in each half clock; the outputs are also
// checked for overlap, break-before-make and whole-period bursts on their own.
// The guard cases hold the fault line for a set number of period ends.
`timescale 1ns / 1ps

module stivra_seq_tb;

  localparam real HALF = 312.5;
  localparam integer TRIP_PERIODS = 3;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       clk_lost = 1'b0;
  logic       clock_on = 1'b0;
  logic       fault = 1'b0;
  logic [7:0] act_p, idle_p, act_n, idle_n;
  logic       rst, pd;

  integer failures = 0;
  integer unknown_outputs = 0;

  stivra_seq dut (.*);

  always begin
    #(HALF);
    if (clock_on) clk = ~clk;
  end

  // cycle model: mode 0 idle, 1 wait, 2 run, 3 drain
  integer     mode = 0;
  integer     step = 0;
  logic [1:0] sync = 2'b00;
  logic [1:0] fault_sync = 2'b00;
  integer     fault_count = 0;
  logic       tripped = 1'b0;
  integer     trips = 0;
  integer     run_steps = 0;
  logic [7:0] model_p, model_n;
  logic       model_rst_rise, model_rst_fall;
  integer     model_depth;

  function automatic logic [7:0] table_code(input integer phase);
    integer depth;
    depth = (phase <= 8) ? phase : 16 - phase;
    table_code = 8'h00;
    for (int i = 0; i < depth; i++) table_code[i] = 1'b1;
  endfunction

  task automatic expected(input integer m, input integer s, output logic [7:0] p, output logic [7:0] n,
                          output logic r);
    p = 8'h00;
    n = 8'h00;
    r = 1'b1;
    if (m == 2) begin
      if (s < 16) p = table_code(s);
      else        n = table_code(s - 16);
      r = (s == 0) || (s == 16);
    end
  endtask

  integer next_mode, next_step;

  function automatic logic trips_now(input logic fault_now);
    return mode == 2 && step == 31 && fault_now && fault_count == TRIP_PERIODS - 1;
  endfunction

  task automatic advance(input logic en_now, input logic fault_now, output integer m, output integer s);
    m = mode;
    s = (step + 1) % 32;
    case (mode)
      0: begin
        s = 0;
        if (en_now && !tripped) m = 1;
      end
      1: if (!en_now) begin
        m = 0;
        s = 0;
      end else if (step == 31) m = 2;
      2: if (step == 31 && !en_now) m = 3;
      3: if (step == 31) m = en_now ? 2 : 0;
    endcase
    if (trips_now(fault_now)) begin
      m = 0;
      s = 0;
    end
  endtask

  logic [7:0] cur_p, cur_n, nxt_p, nxt_n;
  logic       cur_r, nxt_r;

  always @(posedge clk or posedge clk_lost) begin
    if (clk_lost) begin
      mode = 0;
      step = 0;
      sync = 2'b00;
      fault_sync = 2'b00;
      fault_count = 0;
      tripped = 1'b0;
    end else begin
      advance(sync[1], fault_sync[1], next_mode, next_step);
      if (mode == 2 && next_mode != 2 && step != 31) begin
        failures++;
        $display("FAIL %0t: the model left a period at step %0d", $time, step);
      end
      if (trips_now(fault_sync[1])) begin
        trips++;
        tripped = 1'b1;
        fault_count = 0;
      end else begin
        if (!sync[1]) tripped = 1'b0;
        if (mode == 0) fault_count = 0;
        else if (mode == 2 && step == 31) fault_count = fault_sync[1] ? fault_count + 1 : 0;
      end
      mode = next_mode;
      step = next_step;
      sync = {sync[0], en};
      fault_sync = {fault_sync[0], fault};
    end
  end

  // compare a quarter clock after each edge
  task automatic compare(input logic second_half);
    logic [7:0] ep, en_exp, np, nn;
    logic       er, nr;
    expected(mode, step, ep, en_exp, er);
    if (second_half) begin
      advance(sync[1], fault_sync[1], next_mode, next_step);
      expected(next_mode, next_step, np, nn, nr);
      ep = ep & np;
      en_exp = en_exp & nn;
      er = er & nr;
    end
    if (act_p !== ep || act_n !== en_exp || rst !== er || pd !== (mode == 0)) begin
      failures++;
      $display("FAIL %0t: mode %0d step %0d half %0d: act_p %b/%b act_n %b/%b rst %b/%b pd %b", $time, mode,
               step, second_half, act_p, ep, act_n, en_exp, rst, er, pd);
    end
  endtask

  always @(posedge clk) begin
    #(HALF / 2);
    if (!clk_lost) compare(1'b0);
  end
  always @(negedge clk) begin
    #(HALF / 2);
    if (!clk_lost) compare(1'b1);
  end

  // overlap and break-before-make, on the outputs alone
  realtime both_low_since[16];
  logic [15:0] act_all, idle_all, act_last, idle_last;
  assign act_all  = {act_p, act_n};
  assign idle_all = {idle_p, idle_n};
  initial for (int i = 0; i < 16; i++) both_low_since[i] = 0;

  always @(act_all or idle_all) begin
    #0;
    for (int i = 0; i < 16; i++) begin
      if (act_all[i] === 1'b1 && idle_all[i] === 1'b1) begin
        failures++;
        $display("FAIL %0t: segment %0d has act and idle high together", $time, i);
      end
      if (!clk_lost && ((act_all[i] === 1'b1 && act_last[i] !== 1'b1) ||
                        (idle_all[i] === 1'b1 && idle_last[i] !== 1'b1))) begin
        if (act_last[i] !== 1'b0 || idle_last[i] !== 1'b0 || $realtime - both_low_since[i] < HALF - 1.0) begin
          failures++;
          $display("FAIL %0t: segment %0d switched without half a clock with both lines low", $time, i);
        end
      end
      if (act_all[i] === 1'b0 && idle_all[i] === 1'b0 &&
          !(act_last[i] === 1'b0 && idle_last[i] === 1'b0))
        both_low_since[i] = $realtime;
    end
    act_last  = act_all;
    idle_last = idle_all;
  end

  // whole periods: count steps with rst low in their second half between pd edges
  integer burst_steps = 0;
  always @(negedge clk) begin
    #(HALF / 2);
    if (!pd && rst === 1'b0) burst_steps++;
  end
  // a stopped clock cuts the burst on purpose
  always @(posedge pd) begin
    #0;
    if (!clk_lost && burst_steps % 32 != 0) begin
      failures++;
      $display("FAIL %0t: burst of %0d steps is not whole periods", $time, burst_steps);
    end
    burst_steps = 0;
  end

  task automatic check_known(input string where);
    logic [33:0] all;
    all = {act_p, idle_p, act_n, idle_n, rst, pd};
    for (int i = 0; i < 34; i++)
      if (all[i] !== 1'b0 && all[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN %0t: output bit %0d after %s", $time, i, where);
      end
  endtask

  task automatic check_idle(input string where);
    if (pd !== 1'b1 || rst !== 1'b1 || act_p !== 8'h00 || act_n !== 8'h00 || idle_p !== 8'hff ||
        idle_n !== 8'hff) begin
      failures++;
      $display("FAIL %0t: not idle after %s", $time, where);
    end
  endtask

  task automatic clocks(input integer count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_idle(input string where);
    integer guard;
    guard = 0;
    while (pd !== 1'b1 && guard < 400) begin
      @(posedge clk);
      guard++;
    end
    clocks(2);
    #(HALF / 2);
    check_idle(where);
  endtask

  // EN low in step `target` of the second period
  task automatic stop_at(input integer target);
    #(HALF / 3);
    en = 1'b1;
    while (!(mode == 2 && step == target && run_steps >= 32)) begin
      @(posedge clk);
      #(HALF / 3);
    end
    en = 1'b0;
    wait_idle($sformatf("EN low at step %0d", target));
  endtask

  always @(posedge clk) if (mode == 2) run_steps++; else if (mode == 0) run_steps = 0;

  // guard cases, timed by clocks in RUN since the last idle
  task automatic until_run_steps(input integer steps);
    while (run_steps < steps) @(posedge clk);
    #(HALF / 3);
  endtask

  task automatic expect_trips(input integer count, input string where);
    if (trips !== count) begin
      failures++;
      $display("FAIL %0t: %0d trips after %s, %0d expected", $time, trips, where, count);
    end
  endtask

  task automatic expect_running(input string where);
    if (pd !== 1'b0 || mode != 2) begin
      failures++;
      $display("FAIL %0t: not running after %s", $time, where);
    end
  endtask

  task automatic pulse(input real width, input string name);
    @(posedge clk);
    #(HALF / 2);
    en = 1'b1;
    #(width);
    en = 1'b0;
    clocks(4);
    wait_idle(name);
  endtask

  initial begin
    // power-up: outputs unknown until the monitor's reset
    #5;
    clk_lost = 1'b1;
    #100;
    check_known("reset");
    clk_lost = 1'b0;
    clock_on = 1'b1;
    clocks(3);
    check_known("reset release");
    check_idle("reset");

    for (int target = 0; target < 32; target++) stop_at(target);

    pulse(HALF, "half-clock EN pulse across a falling edge");
    @(negedge clk);
    #(HALF / 2);
    en = 1'b1;
    #(HALF);
    en = 1'b0;
    clocks(4);
    wait_idle("half-clock EN pulse across a rising edge");
    pulse(2 * HALF, "one-clock EN pulse");
    pulse(6 * HALF, "three-clock EN pulse");

    // fault over one period end fewer than the trip count
    #(HALF / 3);
    en = 1'b1;
    until_run_steps(16);
    fault = 1'b1;
    until_run_steps(16 + 32 * (TRIP_PERIODS - 1));
    fault = 1'b0;
    until_run_steps(16 + 32 * (TRIP_PERIODS + 2));
    expect_running("a fault over two period ends");
    expect_trips(0, "a fault over two period ends");
    en = 1'b0;
    wait_idle("a fault over two period ends");

    // fault through the wait and two period ends: the wait's last step must not count
    #(HALF / 3);
    en = 1'b1;
    fault = 1'b1;
    until_run_steps(16 + 32 * (TRIP_PERIODS - 1));
    fault = 1'b0;
    until_run_steps(16 + 32 * (TRIP_PERIODS + 2));
    expect_running("a fault through the wait");
    expect_trips(0, "a fault through the wait");

    // fault over the last two period ends and the whole drain, with EN back before the
    // drain ends, so that RUN resumes
    fault = 1'b1;
    until_run_steps(16 + 32 * (TRIP_PERIODS + 3) + 4);
    en = 1'b0;
    while (mode != 3) @(posedge clk);
    clocks(10);
    #(HALF / 3);
    en = 1'b1;
    while (mode != 2) @(posedge clk);
    clocks(4);
    #(HALF / 3);
    fault = 1'b0;
    clocks(32 * (TRIP_PERIODS + 1));
    expect_running("a fault through the drain");
    expect_trips(0, "a fault through the drain");
    en = 1'b0;
    wait_idle("a fault through the drain");

    // fault for the trip count: IDLE at once, held with EN high, fresh start after EN falls
    begin : trip_case
      integer clocks_to_trip;
      #(HALF / 3);
      en = 1'b1;
      until_run_steps(16);
      fault = 1'b1;
      clocks_to_trip = 0;
      while (pd !== 1'b1 && clocks_to_trip < 32 * (TRIP_PERIODS + 1)) begin
        @(posedge clk);
        clocks_to_trip++;
      end
      if (clocks_to_trip < 32 * (TRIP_PERIODS - 1) || clocks_to_trip > 32 * TRIP_PERIODS) begin
        failures++;
        $display("FAIL %0t: pd rose %0d clocks after the fault", $time, clocks_to_trip);
      end
      expect_trips(1, "a fault for the trip count");
      clocks(2);
      #(HALF / 2);
      check_idle("a fault for the trip count");
      clocks(100);
      fault = 1'b0;
      clocks(100);
      #(HALF / 2);
      check_idle("the fault's end with EN high");
      en = 1'b0;
      clocks(4);
      #(HALF / 3);
      en = 1'b1;
      until_run_steps(32 * 2);
      expect_running("EN low and high after a trip");
      expect_trips(1, "EN low and high after a trip");
      en = 1'b0;
      wait_idle("EN low and high after a trip");
    end

    // clock stop in RUN: the monitor fires, restart begins a whole period
    en = 1'b1;
    while (!(mode == 2 && step == 11)) @(posedge clk);
    #(HALF / 2);
    clock_on = 1'b0;
    #5000;
    clk_lost = 1'b1;
    #50;
    check_idle("clock stop");
    check_known("clock stop");
    clock_on = 1'b1;
    clocks(4);
    // Release the reset a quarter clock after the edge. Released on the edge itself, the
    // RTL takes that edge and the netlist, a few ns later through its reset buffers, doesn't.
    #(HALF / 2);
    clk_lost = 1'b0;
    clocks(100);
    en = 1'b0;
    wait_idle("restart after clock stop");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
