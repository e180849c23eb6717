`include "timescale.svh"

module bias_model (
  input  logic en,
  input  logic fast,
  output real  ring_error,
  output real  vmid
);
  import pll_model_pkg::*;

  `include "model_time.svh"

  // bench hook: start with the currents already settled
  bit settled = 1'b0;

  real on_s;
  real start_tau_s;
  real fell_s;
  bit fast_term;
  bit active;

  initial begin
    load();
    ring_error = -1.0;
    vmid = 0.0;
    active = 1'b0;
    fast_term = 1'b0;
  end

  function real error_at(real time_s);
    real error;
    error = 0.0;
    if (!settled && start_tau_s > 0.0)
      error = -$exp(-(time_s - on_s) / start_tau_s);
    if (fast_term && !settled)
      error = error + bias_fast_error * $exp(-(time_s - fell_s) / bias_slow_tau_s);
    return error;
  endfunction

  function void update();
    if (en !== 1'b1) begin
      ring_error = -1.0;
      vmid = 0.0;
      active = 1'b0;
    end else begin
      ring_error = error_at(now_s());
      vmid = bias_vmid_v;
      active = ring_error > 1.0e-12 || ring_error < -1.0e-12;
    end
  endfunction

  // start with fast high settles in start_s; with fast low the filtered mirror sets the pace
  always @(posedge en) begin
    on_s = now_s();
    fast_term = 1'b0;
    if (fast === 1'b1)
      start_tau_s = bias_start_s / $ln(100.0);
    else
      start_tau_s = bias_slow_tau_s;
  end

  always @(fast)
    if (en === 1'b1) begin
      if (fast === 1'b0) begin
        fell_s = now_s();
        fast_term = 1'b1;
      end else
        fast_term = 1'b0;
    end

  always @(en, fast)
    update();

  always begin
    wait (active);
    #(BIAS_STEP_S * NS);
    update();
  end

endmodule
