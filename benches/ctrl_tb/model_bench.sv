`timescale 1ns / 1ps

module clorail_model_bench
  import clorail_ctrl_pkg::*;
(
  input  logic                     clk_ref,
  input  logic                     rstb,
  input  logic                     wr_en,
  input  logic [4:0]               addr,
  input  logic [15:0]              wdata,
  input  logic                     ring_dead,
  output logic [15:0]              rdata,

  output logic                     en,
  output logic                     ff_en,
  output logic                     hold,
  output logic                     preset,
  output logic [1:0]               psel,
  output logic [2:0]               band,
  output logic [3:0]               trim,
  output logic [3:0]               n,
  output logic                     div_rstb,
  output logic                     pfd_rst,
  output logic                     sel,
  output logic                     lock,
  output logic                     mux_escape,
  output logic                     mux_rstb,
  output logic [ERROR_BITS-1:0]    errors,

  output wire                      fb,
  output wire                      clk_pre,
  output wire                      clk_pll,
  output wire                      clk_tile,

  // the sequencer's own, as the logic bench reads them
  output logic [3:0]               state,
  output logic [TIMER_BITS-1:0]    timer,
  output logic                     counting,
  output logic signed [FB_COUNT_BITS:0] fb_difference,
  output logic [COUNT_BITS-1:0]    window_count
);

  supply1 vdd;
  supply0 vss;

  clorail_ctrl ctrl (
    .clk_ref, .rstb, .fb, .clk_pre, .wr_en, .addr, .wdata, .rdata, .en, .ff_en, .hold, .preset, .psel,
    .band, .trim, .n, .div_rstb, .pfd_rst, .sel, .lock, .mux_escape, .mux_rstb, .errors
  );

  // a dead ring is a ring that does not run with en high
  clorail_top top (
    .vdd, .vss, .ref_in(clk_ref), .en(en && !ring_dead), .ff_en, .band, .trim, .hold, .n, .div_rstb, .preset,
    .psel, .pfd_rst, .sel, .mux_escape, .mux_rstb, .clk_tile, .clk_pll, .clk_pre, .fb
  );

  // shortest pulse of clk_tile at a switch of the mux, as a share of the faster clock's last period
  // a pulse is judged when either side's enable moved inside it, since every other pulse is a copy of
  // one of the clocks, whose own width follows the ring's frequency
  real shortest_share = 1.0e9;
  real tile_moved_ns = -1.0;
  real switched_ns = -1.0;
  real ref_rose_ns = -1.0;
  real ref_period_ns = 0.0;
  real pll_rose_ns = -1.0;
  real pll_period_ns = 0.0;

  always @(posedge clk_ref) begin
    if (ref_rose_ns >= 0.0) ref_period_ns = $realtime - ref_rose_ns;
    ref_rose_ns = $realtime;
  end

  always @(posedge clk_pll) begin
    if (pll_rose_ns >= 0.0) pll_period_ns = $realtime - pll_rose_ns;
    pll_rose_ns = $realtime;
  end

  always @(top.enable_ref, top.enable_pll) switched_ns = $realtime;

  always @(clk_tile) begin : tile_pulse
    real faster;
    real share;
    if ($isunknown(clk_tile)) begin
      tile_moved_ns = -1.0;
    end else begin
      faster = ref_period_ns;
      if (pll_period_ns > 0.0 && (faster == 0.0 || pll_period_ns < faster)) faster = pll_period_ns;
      if (tile_moved_ns >= 0.0 && switched_ns >= tile_moved_ns && faster > 0.0) begin
        share = ($realtime - tile_moved_ns) / faster;
        if (share < shortest_share) shortest_share = share;
      end
      tile_moved_ns = $realtime;
    end
  end

  assign state = ctrl.state;
  assign timer = ctrl.timer;
  assign counting = ctrl.counting;
  assign fb_difference = ctrl.fb_difference;
  assign window_count = ctrl.window_count;

endmodule
