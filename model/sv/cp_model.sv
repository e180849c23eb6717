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

  function void evaluate();
    if (pulsing)
      pulse_charge = pulse_charge + (current - (en === 1'b1 ? pump_leak_a : 0.0)) * (now_s() - last_s);
    last_s = now_s();
    if (en === 1'b1) begin
      current = pulse_current() + pump_leak_a;
      pulsing = up === 1'b1 || dn === 1'b1;
      if (!pulsing && pulse_charge != 0.0) begin
        tail_amplitude = tail_amplitude * $exp(-(now_s() - tail_start_s) / TAIL_TAU_S)
                         + tail_gain * pulse_charge / TAIL_TAU_S;
        tail_start_s = now_s();
        pulse_charge = 0.0;
      end
    end else begin
      current = 0.0;
      pulsing = 1'b0;
      pulse_charge = 0.0;
      tail_amplitude = 0.0;
    end
  endfunction

  always @(preset)
    conductance = preset === 1'b1 ? 1.0 / pump_preset_ohm : 0.0;

endmodule
