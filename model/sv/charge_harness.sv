`include "timescale.svh"

module charge_harness;
  import pll_model_pkg::*;

  `include "model_time.svh"

  logic reference = 1'b0;
  logic fb = 1'b0;
  logic en = 1'b0;
  logic up;
  logic dn;
  logic pe;
  real vout;
  real current;
  real conductance;
  real tail_amplitude;
  real tail_start_s;

  pfd_model pfd (.reference(reference), .fb(fb), .en(en), .up(up), .dn(dn), .pe(pe));

  cp_model cp (
    .up(up), .dn(dn), .en(1'b1), .preset(1'b0), .vout(vout), .current(current), .conductance(conductance),
    .tail_amplitude(tail_amplitude), .tail_start_s(tail_start_s)
  );

  // charge into the held output so far, the tail integrated exactly
  real total_c = 0.0;
  real last_s = 0.0;
  real current_a = 0.0;
  real tail_a = 0.0;
  real tail_s = 0.0;

  function void advance();
    total_c = total_c + current_a * (now_s() - last_s);
    if (tail_a != 0.0)
      total_c = total_c + tail_a * TAIL_TAU_S * ($exp(-(last_s - tail_s) / TAIL_TAU_S) - $exp(-(now_s() - tail_s) / TAIL_TAU_S));
    last_s = now_s();
  endfunction

  always @(current, tail_amplitude, tail_start_s) begin
    advance();
    current_a = current;
    tail_a = tail_amplitude;
    tail_s = tail_start_s;
  end

  // one feedback offset a reference cycle, read from a file; the first cycles warm up
  real offsets_s[$];
  bit ready = 1'b0;
  real period_s;
  real first_s;

  initial begin
    string path;
    int fd;
    real value;
    load();
    if (!$value$plusargs("offsets=%s", path) || !$value$plusargs("vout=%f", vout))
      $fatal(1, "charge harness: missing plusargs");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "charge harness: cannot open %s", path);
    while ($fscanf(fd, "%f", value) == 1)
      offsets_s.push_back(value);
    $fclose(fd);
    if (offsets_s.size() < 2)
      $fatal(1, "charge harness: fewer than two offsets in %s", path);
    period_s = 1.0 / reference_hz;
    first_s = 2.0 * period_s;
    ready = 1'b1;
  end

  // the detector is released half a period before the first reference edge
  initial begin
    wait (ready);
    #((first_s - 0.5 * period_s - now_s()) * NS);
    en = 1'b1;
  end

  initial begin
    wait (ready);
    for (int k = 0; k < offsets_s.size(); k++) begin
      #((first_s + k * period_s - now_s()) * NS);
      reference = 1'b1;
      #(0.5 * period_s * NS);
      reference = 1'b0;
    end
  end

  initial begin
    wait (ready);
    for (int k = 0; k < offsets_s.size(); k++) begin
      #((first_s + k * period_s + offsets_s[k] - now_s()) * NS);
      fb = 1'b1;
      #(0.5 * period_s * NS);
      fb = 1'b0;
    end
  end

  // each cycle's charge over the period centred on its reference edge
  initial begin
    real start_c;
    wait (ready);
    #((first_s - 0.5 * period_s - now_s()) * NS);
    for (int k = 0; k < offsets_s.size(); k++) begin
      advance();
      start_c = total_c;
      #((first_s + (k + 0.5) * period_s - now_s()) * NS);
      advance();
      $display("charge cycle %0d offset_s %.9e width_s %.9e charge_c %.9e", k, offsets_s[k], cp.width_s,
               total_c - start_c);
    end
    $display("charge summary cycles %0d assertions %0d", offsets_s.size(), assertion_count());
    $finish;
  end

endmodule
