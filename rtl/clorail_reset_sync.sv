`timescale 1ns / 1ps

module clorail_reset_sync (
  input  logic clk,
  input  logic rstb,
  output logic rstb_out
);

  logic meta;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      meta <= 1'b0;
      rstb_out <= 1'b0;
    end else begin
      meta <= 1'b1;
      rstb_out <= meta;
    end
  end

endmodule
