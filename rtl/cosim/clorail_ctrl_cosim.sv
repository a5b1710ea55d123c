`timescale 1ns / 1ps

// clorail_ctrl for ngspice's d_cosim, which takes the ports of the top module as one input and one
// output vector, most significant bit first
module clorail_ctrl_cosim
  import clorail_ctrl_pkg::*;
#(
  parameter int N = 12
) (
  input  logic [3:0]  from_tile,
  output logic [21:0] to_tile
);

  logic clk_ref;
  logic rstb;
  logic fb;
  logic clk_pre;

  assign {clk_ref, rstb, fb, clk_pre} = from_tile;

  // register bus
  logic        wr_en = 1'b0;
  logic [4:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic [15:0] rdata;

  logic                  en;
  logic                  ff_en;
  logic                  hold;
  logic                  preset;
  logic [1:0]            psel;
  logic [2:0]            band;
  logic [3:0]            trim;
  logic [3:0]            n;
  logic                  div_rstb;
  logic                  pfd_rst;
  logic                  sel;
  logic                  lock;
  logic                  mux_escape;
  logic                  mux_rstb;
  logic [ERROR_BITS-1:0] errors;

  clorail_ctrl ctrl (
    .clk_ref, .rstb, .fb, .clk_pre, .wr_en, .addr, .wdata, .rdata, .en, .ff_en, .hold, .preset,
    .psel, .band, .trim, .n, .div_rstb, .pfd_rst, .sel, .lock, .mux_escape, .mux_rstb, .errors
  );

  assign to_tile = {en, ff_en, hold, preset, psel, band, trim, n, div_rstb, pfd_rst, sel, mux_escape, mux_rstb};

  // N written once the register block is out of reset, driven at a falling edge as the tile's bus does
  initial begin
    @(posedge rstb);
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref);
    addr = REG_N;
    wdata = 16'(N);
    wr_en = 1'b1;
    @(negedge clk_ref);
    wr_en = 1'b0;
  end

  // every change of the sequencer and its outputs, one line each, in ctrl_events.txt of the run folder
  integer events;
  logic [51:0] watched;

  assign watched = {ctrl.state, band, trim, psel, preset, hold, en, div_rstb, pfd_rst, sel, lock,
                    mux_escape, errors, n, ctrl.count_low, ctrl.count_high, rstb};

  initial begin
    events = $fopen("ctrl_events.txt", "w");
    $fdisplay(events, "time_ns state band trim psel preset hold en div_rstb pfd_rst sel lock escape errors n count_low count_high rstb");
    forever begin
      $fdisplay(events, "%0.3f %0d %0d %0d %0d %b %b %b %b %b %b %b %b %0d %0d %0d %0d %b", $realtime,
                ctrl.state, band, trim, psel, preset, hold, en, div_rstb, pfd_rst, sel, lock, mux_escape,
                errors, n, ctrl.count_low, ctrl.count_high, rstb);
      $fflush(events);
      @(watched);
    end
  end

endmodule
