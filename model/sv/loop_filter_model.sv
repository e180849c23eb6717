`include "timescale.svh"

module loop_filter_model (
  input  real  current,
  input  real  conductance,
  input  real  vmid,
  input  real  tail_amplitude,
  input  real  tail_start_s,
  input  logic closed,
  output real  vin,
  output real  vctrl
);
  import pll_model_pkg::*;

  `include "model_time.svh"

  // node voltages: in (C1), the zero (R2 to C2), vctrl (C3 and the ring's port)
  real v1 = 0.0;
  real v2 = 0.0;
  real v3 = 0.0;
  real last_s = 0.0;

  // inputs in force since last_s
  real source_a = 0.0;
  real preset_s = 0.0;
  real preset_v = 0.0;
  real tail_a = 0.0;
  real tail_s = 0.0;

  bit outside = 1'b0;

  initial begin
    load();
    vin = 0.0;
    vctrl = 0.0;
  end

  // charge of the pump's tail between two times
  function real tail_charge(real from_s, real to_s);
    if (tail_a == 0.0)
      return 0.0;
    return tail_a * TAIL_TAU_S * ($exp(-(from_s - tail_s) / TAIL_TAU_S) - $exp(-(to_s - tail_s) / TAIL_TAU_S));
  endfunction

  // longest sub-step: a quarter of the fastest time constant, whose rate is below the trace
  function real longest_step();
    real c3;
    real rate;
    c3 = filter_c3_f + filter_port_f;
    rate = (1.0 / filter_r2_ohm + 1.0 / filter_r3_ohm + preset_s) / filter_c1_f
           + 1.0 / (filter_r2_ohm * filter_c2_f) + 1.0 / (filter_r3_ohm * c3);
    return 0.25 / rate < FILTER_STEP_S ? 0.25 / rate : FILTER_STEP_S;
  endfunction

  // one trapezoidal step; the pump's charge enters as its exact integral
  function void step(real h);
    real c3;
    real g2;
    real g3;
    real a2;
    real a3;
    real rhs1;
    real rhs2;
    real rhs3;
    real diagonal;
    real next1;
    real charge;
    c3 = filter_c3_f + filter_port_f;
    g2 = 0.5 / filter_r2_ohm;
    g3 = 0.5 / filter_r3_ohm;
    charge = source_a * h + tail_charge(last_s, last_s + h) + preset_s * preset_v * h;
    a2 = filter_c2_f / h + g2;
    a3 = c3 / h + g3;
    rhs2 = (filter_c2_f / h - g2) * v2 + g2 * v1;
    rhs3 = (c3 / h - g3) * v3 + g3 * v1;
    rhs1 = (filter_c1_f / h - g2 - g3 - 0.5 * preset_s) * v1 + g2 * v2 + g3 * v3 + charge / h;
    diagonal = filter_c1_f / h + g2 + g3 + 0.5 * preset_s - g2 * g2 / a2 - g3 * g3 / a3;
    next1 = (rhs1 + g2 * rhs2 / a2 + g3 * rhs3 / a3) / diagonal;
    v2 = (rhs2 + g2 * next1) / a2;
    v3 = (rhs3 + g3 * next1) / a3;
    v1 = next1;
  endfunction

  function void advance(real to_s);
    real longest;
    real h;
    longest = longest_step();
    while (to_s - last_s > 1.0e-18) begin
      h = to_s - last_s < longest ? to_s - last_s : longest;
      step(h);
      last_s = last_s + h;
    end
    last_s = to_s;
  endfunction

  function void publish();
    vin = v1;
    vctrl = v3;
    if (closed === 1'b1 && (v3 < WINDOW_LOW_V || v3 > WINDOW_HIGH_V)) begin
      if (!outside)
        report(WINDOW, now_s(), $sformatf("vctrl %.4f V outside the window with the loop closed", v3));
      outside = 1'b1;
    end else
      outside = 1'b0;
  endfunction

  // bench hook: node voltages now
  function void set_state(real in_v, real zero_v, real control_v);
    last_s = now_s();
    v1 = in_v;
    v2 = zero_v;
    v3 = control_v;
    publish();
  endfunction

  // every input change ends an interval with the old input
  always @(current, conductance, vmid, tail_amplitude, tail_start_s) begin
    advance(now_s());
    source_a = current;
    preset_s = conductance;
    preset_v = vmid;
    tail_a = tail_amplitude;
    tail_s = tail_start_s;
    publish();
  end

  always begin
    #(FILTER_STEP_S * NS);
    advance(now_s());
    publish();
  end

endmodule
