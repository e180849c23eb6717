`include "timescale.svh"

module lock_harness;
  import pll_model_pkg::*;

  `include "model_time.svh"

  localparam real PCLK_PERIOD_NS = 33.0;

  `include "pll_system.svh"

  int n;
  int hold_cycles;
  int limit_cycles;
  real ring_scale;
  real period_s;
  real tolerance_hz = 1.0e3;

  initial begin
    load();
    if (!$value$plusargs("n=%d", n) || !$value$plusargs("hold=%d", hold_cycles)
        || !$value$plusargs("limit=%d", limit_cycles) || !$value$plusargs("scale=%f", ring_scale))
      $fatal(1, "lock harness: missing plusargs");
    period_s = 1.0 / reference_hz;
    analog.ring.scale = ring_scale;
  end

  always #(0.5 * PCLK_PERIOD_NS) pclk = !pclk;

  initial begin
    #(0.5e-9 * NS);
    forever begin
      clk_ref = 1'b1;
      #(0.5 * period_s * NS);
      clk_ref = 1'b0;
      #(0.5 * period_s * NS);
    end
  end

  // power-up at time 0 with the filter at 0 V; STATUS polled over the bus after that
  logic [31:0] status = '0;
  int failed_reads = 0;

  initial begin
    logic error;
    logic ok;
    #40.0;
    presetn = 1'b1;
    rst_n = 1'b1;
    apb_write(DIV, 32'(n), error);
    if (error)
      $fatal(1, "lock harness: DIV refused %0d", n);
    apb_write(CTRL, 32'h1, error);
    forever begin
      #500.0;
      apb_read(STATUS, status, ok);
      if (!ok)
        failed_reads = failed_reads + 1;
    end
  end

  // frequency averaged over each reference cycle, from the ring's own phase
  int cycle = 0;
  int streak = 0;
  real last_phase = 0.0;
  real last_s = 0.0;
  real outside_until_s = 0.0;
  real frequency;

  always @(posedge clk_ref) begin
    real phase;
    phase = analog.ring.phase_at(now_s());
    if (cycle > 0) begin
      frequency = (phase - last_phase) / (now_s() - last_s);
      if (frequency > n * reference_hz - tolerance_hz && frequency < n * reference_hz + tolerance_hz)
        streak = streak + 1;
      else begin
        streak = 0;
        outside_until_s = now_s();
      end
    end
    last_phase = phase;
    last_s = now_s();
    cycle = cycle + 1;
    if (streak >= hold_cycles && locked === 1'b1)
      finish("locked");
    else if (cycle >= limit_cycles)
      finish("limit");
  end

  // the search or the lock wait gave up; the loop is left as the logic leaves it
  always @(posedge clk_ref)
    if (status[CAL_FAIL_BIT] === 1'b1 || status[LOCK_FAIL_BIT] === 1'b1)
      finish("failed");

  task automatic finish(input string reason);
    $display("lock summary reason %s time_s %.9e lock_time_s %.9e streak %0d frequency_hz %.3f band %0d cal_fail %0d lock_fail %0d locked %0d vctrl_v %.6f assertions %0d window %0d band_unknown %0d divide %0d overlap %0d apb_errors %0d",
             reason, now_s(), outside_until_s, streak, frequency, band,
             status[CAL_FAIL_BIT], status[LOCK_FAIL_BIT], locked, vctrl,
             assertion_count(), window_count, band_count, divide_count, overlap_count,
             apb_hangs + failed_reads);
    $finish;
  endtask

endmodule
