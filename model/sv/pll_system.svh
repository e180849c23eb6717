// The controller and the analog models closed around each other, with the register addresses
// and STATUS bits that benches read and the APB tasks that drive the bus. Included inside a
// bench module after `import pll_model_pkg::*`; the bench drives pclk, presetn, clk_ref and rst_n.
localparam logic [5:0] CTRL = 6'h00;
localparam logic [5:0] DIV = 6'h04;
localparam logic [5:0] STATUS = 6'h0C;
localparam logic [5:0] COUNT = 6'h10;

localparam int LOCKED_BIT = 0;
localparam int CAL_DONE_BIT = 1;
localparam int CAL_FAIL_BIT = 2;
localparam int LOCK_FAIL_BIT = 3;
localparam int LOST_BIT = 4;
localparam int REF_LOST_BIT = 5;

logic pclk = 1'b0;
logic presetn = 1'b0;
logic psel = 1'b0;
logic penable = 1'b0;
logic pwrite = 1'b0;
logic [5:0] paddr = '0;
logic [31:0] pwdata = '0;
logic [31:0] prdata;
logic pready;
logic pslverr;
logic clk_ref = 1'b0;
logic rst_n = 1'b0;
logic fb;
logic fb_logic;
logic pe;
logic [3:0] band;
logic [2:0] b;
logic [1:0] a;
logic bias_en;
logic fast;
logic en_ring;
logic cp_en;
logic pfd_en;
logic preset;
logic div_rst;
logic locked;
logic ph0;
real vctrl;

// the logic counts on the core's fb_logic; fb stays the detector's
pll_ctrl control (.*, .fb(fb_logic));

pll_analog analog (
  .clk_ref, .bias_en, .fast, .en_ring, .cp_en, .pfd_en, .preset, .div_rst,
  .band, .b, .a, .fb, .fb_logic, .pe, .ph0, .vctrl
);

`include "apb_tasks.svh"
