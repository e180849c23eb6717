`include "timescale.svh"

module pll_analog (
  input  logic       clk_ref,
  input  logic       bias_en,
  input  logic       fast,
  input  logic       en_ring,
  input  logic       cp_en,
  input  logic       pfd_en,
  input  logic       preset,
  input  logic       div_rst,
  input  logic [3:0] band,
  input  logic [2:0] b,
  input  logic [1:0] a,
  output logic       fb,
  output logic       fb_logic,
  output logic       pe,
  output logic       ph0,
  output real        vctrl
);

  real ring_error;
  real vmid;
  real current;
  real conductance;
  real tail_amplitude;
  real tail_start_s;
  real vin;
  logic up;
  logic dn;
  logic closed;

  assign closed = pfd_en & ~preset;

  bias_model bias (
    .en(bias_en), .fast(fast), .ring_error(ring_error), .vmid(vmid)
  );

  pfd_model pfd (
    .reference(clk_ref), .fb(fb), .en(pfd_en), .up(up), .dn(dn), .pe(pe)
  );

  cp_model cp (
    .up(up), .dn(dn), .en(cp_en), .preset(preset), .vout(vin),
    .current(current), .conductance(conductance),
    .tail_amplitude(tail_amplitude), .tail_start_s(tail_start_s)
  );

  loop_filter_model loop_filter (
    .current(current), .conductance(conductance), .vmid(vmid),
    .tail_amplitude(tail_amplitude), .tail_start_s(tail_start_s), .closed(closed),
    .vin(vin), .vctrl(vctrl)
  );

  ring_model ring (
    .en(en_ring), .band(band), .vctrl(vctrl), .current_error(ring_error), .ph0(ph0)
  );

  divider_model divider (
    .clock(ph0), .rst(div_rst), .b(b), .a(a), .fb(fb), .fb_logic(fb_logic)
  );

endmodule
