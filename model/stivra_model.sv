`timescale 1ns / 1ps
// Real-number model of Stivra's analog chain, stepped every dt by its testbench.
// Each switching event of a segment moves the generator's target by that segment's measured
// weight, and the integrator follows with a slew limit and a linear time constant. Two
// first-order sections filter the result. The driver turns lpf2's output into load current
// through its DC transfer, its loop error at speed, the offset DAC and its output admittance.
module stivra_model (
    input logic [7:0] act_p,
    input logic [7:0] idle_p,
    input logic [7:0] act_n,
    input logic [7:0] idle_n,
    input logic       rst,
    input logic       pd
);

  localparam int ORDER = 7;
  localparam real TWO_PI = 6.283185307179586;

  // generator, weights in volts at the characterised AMP code
  real weight_on_p[8], weight_off_p[8], weight_on_n[8], weight_off_n[8];
  real feedback_ratio;  // C_F at the characterised code over C_F at this one
  real slew_v_per_ns, settle_ns;

  // filter sections
  real lpf1_gain, lpf1_pole_hz, lpf2_gain, lpf2_pole_hz;

  // driver, polynomials in lpf2's differential output
  real transfer[ORDER + 1];  // load current in A
  real gate_p[ORDER + 1], gate_n[ORDER + 1];
  real loop_ns;              // loop error over the rate of the gate drive
  real dac_zero_a, dac_step_a;
  real output_conductance, output_capacitance;
  int  ofs_code;

  // state
  real target = 0.0, generator = 0.0, lpf1 = 0.0, lpf2 = 0.0;
  real gates_last = 0.0, node_last = 0.0, load_mid = 0.0;
  real load_current = 0.0, node_voltage = 0.0;
  bit  started = 1'b0;
  logic [7:0] act_p_last = 8'd0, idle_p_last = 8'hff, act_n_last = 8'd0, idle_n_last = 8'hff;

  function automatic real transfer_at(input real x);
    real sum = 0.0;
    for (int i = ORDER; i >= 0; i--) sum = sum * x + transfer[i];
    return sum;
  endfunction

  function automatic real gates_at(input real x);
    real sum = 0.0;
    for (int i = ORDER; i >= 0; i--) sum = sum * x + gate_p[i] - gate_n[i];
    return sum;
  endfunction

  // A bottom plate moves charge when its active or idle switch closes. Both close on a
  // rising clock edge; an opening switch leaves the plate floating and moves nothing.
  always @(act_p or idle_p or act_n or idle_n or rst) begin
    for (int j = 0; j < 8; j++) begin
      if (act_p[j] && !act_p_last[j]) target += weight_on_p[j] * feedback_ratio;
      if (idle_p[j] && !idle_p_last[j] && !rst) target -= weight_off_p[j] * feedback_ratio;
      if (act_n[j] && !act_n_last[j]) target -= weight_on_n[j] * feedback_ratio;
      if (idle_n[j] && !idle_n_last[j] && !rst) target += weight_off_n[j] * feedback_ratio;
    end
    if (rst) target = 0.0;
    act_p_last  = act_p;
    idle_p_last = idle_p;
    act_n_last  = act_n;
    idle_n_last = idle_n;
  end

  task automatic step(input real dt_ns);
    real move, limit, gates, rate, drive;

    // integrator
    move  = (target - generator) * (1.0 - $exp(-dt_ns / settle_ns));
    limit = slew_v_per_ns * dt_ns;
    if (move > limit) move = limit;
    if (move < -limit) move = -limit;
    generator += move;

    // filter sections
    lpf1 += (lpf1_gain * generator - lpf1) * (1.0 - $exp(-TWO_PI * lpf1_pole_hz * dt_ns * 1e-9));
    lpf2 += (lpf2_gain * lpf1 - lpf2) * (1.0 - $exp(-TWO_PI * lpf2_pole_hz * dt_ns * 1e-9));

    // driver: each loop lags the rate of its gate drive
    gates = gates_at(lpf2);
    rate  = started ? (gates - gates_last) / dt_ns : 0.0;
    gates_last = gates;
    started = 1'b1;
    drive = pd ? 0.0 : transfer_at(lpf2 - loop_ns * rate) + dac_zero_a + dac_step_a * ofs_code;

    // output admittance against the bench load, 200 Ohm then 1 kOhm parallel 10 nF
    load_current = drive - output_conductance * node_voltage
                   - output_capacitance * (node_voltage - node_last) / (dt_ns * 1e-9);
    node_last = node_voltage;
    load_mid += (1e3 * load_current - load_mid) * (1.0 - $exp(-dt_ns / 1e4));
    node_voltage = 200.0 * load_current + load_mid;
  endtask

endmodule
