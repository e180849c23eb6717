`include "timescale.svh"

module divider_model (
  input  logic       clock,
  input  logic       rst,
  input  logic [2:0] b,
  input  logic [1:0] a,
  output logic       fb,
  output logic       fb_logic
);
  import pll_model_pkg::*;

  `include "model_time.svh"

  int prescale = 0;
  bit held = 1'b1;
  int count = 0;
  int modulus = 16;
  real rise_due = -1.0;
  real fall_due = -1.0;
  bit illegal = 1'b0;

  initial begin
    load();
    fb = 1'b0;
  end

  // the logic's own buffer on the same edge
  assign fb_logic = fb;

  function bit legal();
    logic [4:0] code;
    code = {b, a};
    if ($isunknown(code))
      return 1'b0;
    return code[4:2] == 3'd3 || code == 5'b10000;
  endfunction

  function void check();
    if (!legal()) begin
      if (!illegal)
        report(DIVIDE, now_s(), $sformatf("illegal N with b = %b, a = %b", b, a));
      illegal = 1'b1;
    end else
      illegal = 1'b0;
  endfunction

  // the counters load B and A at the end of each period; an illegal pair still divides if it can
  function void reload();
    logic [4:0] code;
    check();
    code = {b, a};
    if (!$isunknown(code) && code[4:2] != 3'd0 && {1'b0, code[1:0]} <= code[4:2])
      modulus = 4 * int'(code[4:2]) + int'(code[1:0]);
  endfunction

  // bench hook: start counting now, count ring edges already in this period
  function void start(int counted);
    held = 1'b0;
    reload();
    count = counted;
  endfunction

  always @(posedge rst) begin
    held = 1'b1;
    fb = 1'b0;
    rise_due = -1.0;
    fall_due = -1.0;
  end

  always @(b, a)
    if (!held && rst === 1'b0)
      check();

  // rst is retimed by the prescaler, which divides by 4 while the counters are held
  always @(posedge clock) begin
    if (held) begin
      prescale = (prescale + 1) % 4;
      if (prescale == 0 && rst === 1'b0) begin
        held = 1'b0;
        count = 0;
        reload();
      end
    end else begin
      count = count + 1;
      if (count == 4 && fb_pending_high())
        fall_due = now_s() + divider_latency_s;
      if (count >= modulus) begin
        count = 0;
        rise_due = now_s() + divider_latency_s;
        reload();
      end
    end
  end

  function bit fb_pending_high();
    return fb === 1'b1 || rise_due >= 0.0;
  endfunction

  always begin
    wait (rise_due >= 0.0);
    while (rise_due >= 0.0 && now_s() < rise_due - 0.5 * PRECISION_S)
      #(later(rise_due) * NS);
    if (rise_due >= 0.0) begin
      rise_due = -1.0;
      if (rst === 1'b0)
        fb = 1'b1;
    end
  end

  always begin
    wait (fall_due >= 0.0);
    while (fall_due >= 0.0 && now_s() < fall_due - 0.5 * PRECISION_S)
      #(later(fall_due) * NS);
    if (fall_due >= 0.0) begin
      fall_due = -1.0;
      fb = 1'b0;
    end
  end

endmodule
