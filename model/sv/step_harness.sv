`include "timescale.svh"

module step_harness;
  import pll_model_pkg::*;

  `include "model_time.svh"

  logic clk_ref = 1'b0;
  logic bias_en = 1'b0;
  logic fast = 1'b0;
  logic en_ring = 1'b0;
  logic cp_en = 1'b0;
  logic pfd_en = 1'b0;
  logic preset = 1'b0;
  logic div_rst = 1'b1;
  logic [3:0] band = 4'd0;
  logic [2:0] b = 3'd4;
  logic [1:0] a = 2'd0;
  logic fb;
  logic fb_logic;
  logic pe;
  logic ph0;
  real vctrl;

  pll_analog analog (.*);

  int n;
  int cycles;
  int band_code;
  real v_in;
  real v_zero;
  real v_control;
  real scale;
  real offset_s;
  real period_s;
  real first_s;
  real reference_s[$];
  real feedback_s[$];
  real phase_s[$];

  initial begin
    load();
    if (!$value$plusargs("n=%d", n) || !$value$plusargs("band=%d", band_code)
        || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("in=%f", v_in)
        || !$value$plusargs("zero=%f", v_zero) || !$value$plusargs("control=%f", v_control)
        || !$value$plusargs("scale=%f", scale) || !$value$plusargs("offset=%f", offset_s))
      $fatal(1, "step harness: missing plusargs");
    period_s = 1.0 / reference_hz;
    band = band_code[3:0];
    b = 3'(n / 4);
    a = 2'(n % 4);
  end

  // bias and filter first; the ring starts at 1 ns and the first reference edge follows, so that
  // the first feedback edge can come early
  initial begin
    real start_s;
    real ring_s;
    real frequency;
    real turns;
    #0.5;
    analog.bias.settled = 1'b1;
    analog.ring.instant = 1'b1;
    analog.ring.scale = scale;
    analog.loop_filter.set_state(v_in, v_zero, v_control);
    bias_en = 1'b1;
    cp_en = 1'b1;
    #0.5;
    start_s = now_s();
    first_s = start_s + (offset_s < 0.0 ? -offset_s : 0.0) + divider_latency_s + 0.5e-9;
    ring_s = first_s + offset_s - divider_latency_s;
    frequency = ring_table(band_code, v_control) * scale;
    turns = (ring_s - start_s) * frequency;
    if (turns >= n - 1 || turns <= 0.0)
      $fatal(1, "step harness: offset %g s does not fit the first period", offset_s);
    analog.ring.start_phase = $ceil(turns) - turns;
    analog.loop_filter.set_state(v_in, v_zero, v_control);
    pfd_en = 1'b1;
    div_rst = 1'b0;
    en_ring = 1'b1;
    analog.divider.start(n - int'($ceil(turns)));
    #((first_s - now_s()) * NS);
    analog.loop_filter.set_state(v_in, v_zero, v_control);
    forever begin
      clk_ref = 1'b1;
      #(0.5 * period_s * NS);
      clk_ref = 1'b0;
      #(0.5 * period_s * NS);
    end
  end

  always @(posedge clk_ref) begin
    reference_s.push_back(now_s());
    phase_s.push_back(analog.ring.phase_at(now_s()));
    if (reference_s.size() > cycles + 1)
      finish();
  end

  always @(posedge fb)
    feedback_s.push_back(now_s());

  task finish();
    for (int k = 0; k < cycles; k++)
      $display("cycle %0d offset_s %.9e frequency_hz %.6f", k,
               k < feedback_s.size() ? feedback_s[k] - reference_s[k] : 0.0,
               (phase_s[k + 1] - phase_s[k]) / (reference_s[k + 1] - reference_s[k]));
    $display("step summary cycles %0d feedback %0d assertions %0d window %0d band %0d divide %0d overlap %0d",
             cycles, feedback_s.size(), assertion_count(), window_count, band_count, divide_count,
             overlap_count);
    $finish;
  endtask

endmodule
