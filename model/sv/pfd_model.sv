`include "timescale.svh"

module pfd_model (
  input  logic reference,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn,
  output logic pe
);
  import pll_model_pkg::*;

  `include "model_time.svh"

  // pending output events, -1 when none, at most one of each kind a cycle and in time order
  real up_due = -1.0;
  real dn_due = -1.0;
  real reset_due = -1.0;
  real sample_due = -1.0;
  bit up_set = 1'b0;
  bit dn_set = 1'b0;
  real both_s;

  initial begin
    load();
    up = 1'b0;
    dn = 1'b0;
    pe = 1'b0;
  end

  function void clear();
    up_due = -1.0;
    dn_due = -1.0;
    reset_due = -1.0;
    sample_due = -1.0;
    up_set = 1'b0;
    dn_set = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    pe = 1'b0;
  endfunction

  function void rose();
    if (up && dn) begin
      both_s = now_s();
      reset_due = both_s + pfd_reset_s;
    end else if (sample_due < 0.0)
      sample_due = now_s() + pfd_window_s;
  endfunction

  always @(negedge en)
    clear();

  always @(posedge reference)
    if (en === 1'b1 && !up_set) begin
      up_set = 1'b1;
      up_due = now_s() + pfd_delay_s - 0.5 * pfd_skew_s;
    end

  always @(posedge fb)
    if (en === 1'b1 && !dn_set) begin
      dn_set = 1'b1;
      dn_due = now_s() + pfd_delay_s + 0.5 * pfd_skew_s;
    end

  always begin
    wait (up_due >= 0.0);
    while (up_due >= 0.0 && now_s() < up_due - 0.5 * PRECISION_S)
      #(later(up_due) * NS);
    if (up_due >= 0.0) begin
      up_due = -1.0;
      up = 1'b1;
      rose();
    end
  end

  always begin
    wait (dn_due >= 0.0);
    while (dn_due >= 0.0 && now_s() < dn_due - 0.5 * PRECISION_S)
      #(later(dn_due) * NS);
    if (dn_due >= 0.0) begin
      dn_due = -1.0;
      dn = 1'b1;
      rose();
    end
  end

  always begin
    wait (reset_due >= 0.0);
    while (reset_due >= 0.0 && now_s() < reset_due - 0.5 * PRECISION_S)
      #(later(reset_due) * NS);
    if (reset_due >= 0.0) begin
      reset_due = -1.0;
      if (now_s() - both_s > pfd_reset_s + 100.0e-12)
        report(OVERLAP, now_s(), $sformatf("up and dn both on for %.1f ps", (now_s() - both_s) * 1.0e12));
      up = 1'b0;
      dn = 1'b0;
      up_set = 1'b0;
      dn_set = 1'b0;
    end
  end

  // phase window: one sample a cycle, window_s after the first output rises
  always begin
    wait (sample_due >= 0.0);
    while (sample_due >= 0.0 && now_s() < sample_due - 0.5 * PRECISION_S)
      #(later(sample_due) * NS);
    if (sample_due >= 0.0) begin
      sample_due = -1.0;
      pe = up | dn;
    end
  end

endmodule
