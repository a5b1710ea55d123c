`timescale 1ns / 1ps

module clorail_sync #(
  parameter int BITS = 1
) (
  input  logic            clk,
  input  logic            rstb,
  input  logic [BITS-1:0] d,
  output logic [BITS-1:0] q
);

  logic [BITS-1:0] meta;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      meta <= '0;
      q <= '0;
    end else begin
      meta <= d;
      q <= meta;
    end
  end

endmodule
