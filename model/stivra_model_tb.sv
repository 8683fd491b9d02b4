`timescale 1ns / 1ps
// Model testbench: the sequencer RTL drives the real-number model
module stivra_model_tb;

  string params_file, out_file, lines_file;
  real   clock_ns = 625.0, dt_ns = 2.5, record_ns = 10.0, start_us = 0.0, stop_us = 100.0;
  int    amp_code = 7, ofs_code = 15, characterised_code;
  real   feedback[16];
  integer params, out, lines = 0;

  logic clk = 1'b0, en = 1'b0, clk_lost = 1'b0, fault = 1'b0;
  logic [7:0] act_p, idle_p, act_n, idle_n;
  logic rst, pd;

  stivra_seq sequencer (.*);
  stivra_model chain (.act_p, .idle_p, .act_n, .idle_n, .rst, .pd);

  function automatic real read(input string expected);
    reg [8*40:1] name;
    real value;
    integer count;
    count = $fscanf(params, "%s %f\n", name, value);
    if (count != 2 || $sformatf("%0s", name) != expected || value != value) begin
      $display("model: %s: expected a number for %s, read '%0s'", params_file, expected, name);
      $fatal(1);
    end
    return value;
  endfunction

  // parameters from the file that the model bench writes
  task automatic read_all;
    params = $fopen(params_file, "r");
    if (params == 0) begin
      $display("model: cannot open the parameter file %s", params_file);
      $fatal(1);
    end
    for (int j = 0; j < 8; j++) chain.weight_on_p[j] = read($sformatf("weight_on_p%0d", j));
    for (int j = 0; j < 8; j++) chain.weight_off_p[j] = read($sformatf("weight_off_p%0d", j));
    for (int j = 0; j < 8; j++) chain.weight_on_n[j] = read($sformatf("weight_on_n%0d", j));
    for (int j = 0; j < 8; j++) chain.weight_off_n[j] = read($sformatf("weight_off_n%0d", j));
    characterised_code = int'(read("characterised_code"));
    for (int code = 0; code < 16; code++) feedback[code] = read($sformatf("feedback_f%0d", code));
    chain.slew_v_per_ns = read("slew_v_per_ns");
    chain.settle_ns = read("settle_ns");
    chain.lpf1_gain = read("lpf1_gain");
    chain.lpf1_pole_hz = read("lpf1_pole_hz");
    chain.lpf2_gain = read("lpf2_gain");
    chain.lpf2_pole_hz = read("lpf2_pole_hz");
    for (int i = 0; i <= 7; i++) chain.transfer[i] = read($sformatf("transfer%0d", i));
    for (int i = 0; i <= 7; i++) chain.gate_p[i] = read($sformatf("gate_p%0d", i));
    for (int i = 0; i <= 7; i++) chain.gate_n[i] = read($sformatf("gate_n%0d", i));
    chain.loop_ns = read("loop_ns");
    chain.dac_zero_a = read("dac_zero_a");
    chain.dac_step_a = read("dac_step_a");
    chain.output_conductance = read("output_conductance");
    chain.output_capacitance = read("output_capacitance");
    if (!$feof(params) && $fgetc(params) != -1) begin
      $display("model: %s has lines after output_capacitance", params_file);
      $fatal(1);
    end
    $fclose(params);
    if (characterised_code < 0 || characterised_code > 15 || chain.settle_ns <= 0.0 || chain.slew_v_per_ns <= 0.0) begin
      $display("model: %s holds a characterised code, settling or slew out of range", params_file);
      $fatal(1);
    end
  endtask

  initial begin
    if ((!$value$plusargs("params=%s", params_file) && !$test$plusargs("lines=")) || !$value$plusargs("out=%s", out_file)) begin
      $display("model: give +params=FILE (or +lines=FILE) and +out=FILE");
      $fatal(1);
    end
    void'($value$plusargs("clock_ns=%f", clock_ns));
    void'($value$plusargs("dt_ns=%f", dt_ns));
    void'($value$plusargs("record_ns=%f", record_ns));
    void'($value$plusargs("start_us=%f", start_us));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("amp=%d", amp_code));
    void'($value$plusargs("ofs=%d", ofs_code));
    // a line record needs no parameters: the chain is left out
    if ($value$plusargs("lines=%s", lines_file)) begin
      lines = $fopen(lines_file, "w");
      if (lines == 0) begin
        $display("model: cannot write %s", lines_file);
        $fatal(1);
      end
    end else begin
      read_all();
      chain.feedback_ratio = feedback[characterised_code] / feedback[amp_code];
      chain.ofs_code = ofs_code;
    end
    out = $fopen(out_file, "w");
    if (out == 0) begin
      $display("model: cannot write %s", out_file);
      $fatal(1);
    end
  end

  // line record for the generator's block bench
  always @(act_p or idle_p or act_n or idle_n or rst or pd)
    if (lines != 0) $fdisplay(lines, "%.4f %b %b %b %b %b %b", $realtime, act_p, idle_p, act_n, idle_n, rst, pd);

  // clock, power-on reset and enable
  always #(clock_ns / 2.0) clk = ~clk;
  initial begin
    #10 clk_lost = 1'b1;
    #90 clk_lost = 1'b0;
    #900 en = 1'b1;
  end

  // analog time steps, with the load current recorded from +start_us to +stop_us
  initial begin : run
    real now_ns, next_record_ns;
    #0;
    now_ns = 0.0;
    next_record_ns = start_us * 1e3;
    while (now_ns < stop_us * 1e3) begin
      #(dt_ns);
      now_ns += dt_ns;
      if (lines == 0) chain.step(dt_ns);
      if (lines == 0 && now_ns >= next_record_ns - 1e-6) begin
        $fdisplay(out, "%.4f %.9e", now_ns, chain.load_current);
        next_record_ns += record_ns;
      end
    end
    $fclose(out);
    if (lines != 0) begin
      $fclose(lines);
      lines = 0;
    end
    $finish;
  end

endmodule
