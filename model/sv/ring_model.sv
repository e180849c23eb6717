`include "timescale.svh"

// the phase buffer is folded in: ph0 is the buffered phase, and the buffer's delay is part of
// the divider's fitted latency
module ring_model (
  input  logic       en,
  input  logic [3:0] band,
  input  real        vctrl,
  input  real        current_error,
  output logic       ph0
);
  import pll_model_pkg::*;

  `include "model_time.svh"

  // bench hooks, never driven by the product
  real scale = 1.0;
  real ceiling_hz = 0.0;
  real override_hz = 0.0;
  bit stopped = 1'b0;
  bit instant = 1'b0;
  real start_phase = 0.5;

  // phase in cycles since the last rising edge, and whole cycles before it
  real phase = 0.0;
  longint cycles = 0;
  real threshold = 1.0;
  real frequency = 0.0;
  real target = 0.0;
  real last_s = 0.0;
  real tau_s;
  real tick_s = 0.5 * RING_STEP_S;
  bit running = 1'b0;
  bit band_bad = 1'b0;
  bit band_unfitted = 1'b0;

  initial begin
    load();
    tau_s = 1.0 / (2.0 * 3.14159265358979323846 * ring_pole_hz);
    ph0 = 1'b1;
  end

  function real target_now();
    real value;
    if (stopped)
      return 0.0;
    if (override_hz > 0.0)
      return override_hz;
    if ($isunknown(band)) begin
      if (!band_bad)
        report(BAND, now_s(), "band unknown with the ring enabled");
      band_bad = 1'b1;
      return 0.0;
    end
    band_bad = 1'b0;
    // a band without a fitted row reads as 0 Hz; it runs no edges rather than some other band's
    if (ring_hz[int'(band)][0] <= 0.0) begin
      if (!band_unfitted)
        report(BAND, now_s(), $sformatf("band %0d has no fitted ring row", band));
      band_unfitted = 1'b1;
      return 0.0;
    end
    band_unfitted = 1'b0;
    value = ring_table(int'(band), vctrl) * scale * (1.0 + current_error);
    if (ceiling_hz > 0.0 && value > ceiling_hz)
      value = ceiling_hz;
    return value < 0.0 ? 0.0 : value;
  endfunction

  // cycles gained over h seconds as the frequency relaxes towards the target
  function real gained(real h);
    return target * h + (frequency - target) * tau_s * (1.0 - $exp(-h / tau_s));
  endfunction

  function real time_to(real cycles_left);
    real h;
    real slope;
    if (frequency <= 0.0 && target <= 0.0)
      return 1.0;
    if (frequency - target < 1.0e-9 * target && target - frequency < 1.0e-9 * target)
      return cycles_left / target;
    h = cycles_left / (frequency > target ? frequency : target);
    for (int i = 0; i < 3; i++) begin
      slope = target + (frequency - target) * $exp(-h / tau_s);
      if (slope <= 0.0)
        break;
      h = h - (gained(h) - cycles_left) / slope;
      if (h < 0.0)
        h = 0.0;
    end
    return h;
  endfunction

  function void integrate();
    real h;
    h = now_s() - last_s;
    if (h > 0.0) begin
      phase = phase + gained(h);
      frequency = target + (frequency - target) * $exp(-h / tau_s);
    end
    last_s = now_s();
  endfunction

  // total phase in cycles at a time at or after the last update, for frequency averages
  function real phase_at(real time_s);
    real h;
    h = time_s - last_s;
    if (!running)
      return real'(cycles) + phase;
    return real'(cycles) + phase + gained(h);
  endfunction

  function void begin_run();
    running = 1'b1;
    tick_s = ($floor(now_s() / RING_STEP_S) + 0.5) * RING_STEP_S;
    last_s = now_s();
    target = target_now();
    frequency = target;
    phase = start_phase;
    if (phase >= 0.5) begin
      ph0 = 1'b0;
      threshold = 1.0;
    end else begin
      ph0 = 1'b1;
      threshold = 0.5;
    end
  endfunction

  always begin
    if (en !== 1'b1) begin
      running = 1'b0;
      frequency = 0.0;
      ph0 = 1'b1;
      @(en);
    end else begin
      if (!instant)
        #(ring_start_s * NS);
      if (en === 1'b1) begin
        begin_run();
        while (en === 1'b1) begin
          real wait_s;
          real edge_s;
          target = target_now();
          if (stopped || band_unfitted)
            frequency = 0.0;
          if (override_hz > 0.0)
            frequency = target;
          while (tick_s < now_s() + 2.0 * PRECISION_S)
            tick_s = tick_s + RING_STEP_S;
          wait_s = tick_s - now_s();
          edge_s = time_to(threshold - phase);
          if (edge_s < wait_s)
            wait_s = edge_s;
          #((wait_s > PRECISION_S ? wait_s : PRECISION_S) * NS);
          integrate();
          if (en !== 1'b1)
            break;
          if (threshold - phase <= (frequency > target ? frequency : target) * PRECISION_S + 1.0e-12) begin
            if (threshold > 0.75) begin
              ph0 = 1'b1;
              phase = phase - 1.0;
              threshold = 0.5;
              cycles = cycles + 1;
            end else begin
              ph0 = 1'b0;
              threshold = 1.0;
            end
          end
        end
      end
    end
  end

endmodule
