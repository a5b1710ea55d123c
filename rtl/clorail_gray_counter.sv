`timescale 1ns / 1ps

module clorail_gray_counter #(
  parameter int BITS = 8
) (
  input  logic            clk,
  input  logic            rstb,
  output logic [BITS-1:0] gray
);

  logic [BITS-1:0] count;
  logic [BITS-1:0] next;

  assign next = count + 1'b1;

  // gray follows count a cycle late, so the clk_pre path is the incrementer alone
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= next;
      gray <= count ^ (count >> 1);
    end
  end

endmodule
