`include "timescale.svh"

module cp_model (
  input  logic up,
  input  logic dn,
  input  logic en,
  input  logic preset,
  input  real  vout,
  output real  current,
  output real  conductance,
  output real  tail_amplitude,
  output real  tail_start_s
);
  import pll_model_pkg::*;

  `include "model_time.svh"

  real pulse_charge = 0.0;
  real last_s = 0.0;
  bit pulsing = 1'b0;
  real tail_gain;

  // the pair's widths, from the pulses' own edges
  logic was_up = 1'b0;
  logic was_dn = 1'b0;
  real up_rise_s = 0.0;
  real dn_rise_s = 0.0;
  real up_width_s = -1.0;
  real dn_width_s = -1.0;
  real width_s = 0.0;
  real correction_a = 0.0;
  real correction_end_s = -1.0;

  initial begin
    load();
    current = 0.0;
    conductance = 0.0;
    tail_amplitude = 0.0;
    tail_start_s = 0.0;
    // tail charge over 5 to 20 ns after a pulse is the fitted share of the pulse's charge
    tail_gain = pump_tail_fraction / ($exp(-5.0e-9 / TAIL_TAU_S) - $exp(-20.0e-9 / TAIL_TAU_S));
  end

  function real pulse_current();
    real value;
    value = 0.0;
    if (up === 1'b1)
      value = value + pump_table(0, vout);
    if (dn === 1'b1)
      value = value - pump_table(1, vout);
    return value;
  endfunction

  always @(up, dn, en)
    evaluate();

  always @(vout)
    if (pulsing)
      evaluate();

  function void edges();
    if (up === 1'b1 && !was_up)
      up_rise_s = now_s();
    if (up !== 1'b1 && was_up)
      up_width_s = now_s() - up_rise_s;
    if (dn === 1'b1 && !was_dn)
      dn_rise_s = now_s();
    if (dn !== 1'b1 && was_dn)
      dn_width_s = now_s() - dn_rise_s;
    was_up = up === 1'b1;
    was_dn = dn === 1'b1;
  endfunction

  // a finished pair carries the measured charge at its width difference: the currents delivered
  // part of it during the pulses and the tail will deliver a share, so the rest follows at once
  function void correct();
    real total;
    width_s = up_width_s - dn_width_s;
    total = pair_charge(width_s, vout);
    correction_a = (total - pulse_charge * (1.0 + tail_gain) - pump_leak_a / reference_hz) / CORRECTION_S;
    correction_end_s = now_s() + CORRECTION_S;
  endfunction

  function void evaluate();
    bit ended;
    if (pulsing)
      pulse_charge = pulse_charge + (current - correction_a - (en === 1'b1 ? pump_leak_a : 0.0)) * (now_s() - last_s);
    last_s = now_s();
    edges();
    if (en === 1'b1) begin
      ended = pulsing && up !== 1'b1 && dn !== 1'b1;
      pulsing = up === 1'b1 || dn === 1'b1;
      if (ended) begin
        if (up_width_s >= 0.0 && dn_width_s >= 0.0)
          correct();
        tail_amplitude = tail_amplitude * $exp(-(now_s() - tail_start_s) / TAIL_TAU_S)
                         + tail_gain * pulse_charge / TAIL_TAU_S;
        tail_start_s = now_s();
        pulse_charge = 0.0;
        up_width_s = -1.0;
        dn_width_s = -1.0;
      end
      current = pulse_current() + pump_leak_a + correction_a;
    end else begin
      current = 0.0;
      pulsing = 1'b0;
      pulse_charge = 0.0;
      tail_amplitude = 0.0;
      correction_a = 0.0;
      up_width_s = -1.0;
      dn_width_s = -1.0;
    end
  endfunction

  always begin
    wait (correction_end_s >= 0.0);
    while (correction_end_s >= 0.0 && now_s() < correction_end_s - 0.5 * PRECISION_S)
      #(later(correction_end_s) * NS);
    if (correction_end_s >= 0.0) begin
      correction_end_s = -1.0;
      correction_a = 0.0;
      evaluate();
    end
  end

  always @(preset)
    conductance = preset === 1'b1 ? 1.0 / pump_preset_ohm : 0.0;

endmodule
