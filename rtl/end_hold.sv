// =============================================================================
// end_hold.sv : flag for a value held at its end
// =============================================================================
`timescale 1ns / 1ps

module end_hold #(
  parameter int CYCLES = 4096
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic restart,
  input  logic run,
  input  logic at_end,
  output logic fail
);

  localparam int WIDTH = $clog2(CYCLES + 1);

  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      fail  <= 1'b0;
    end else if (clear) begin
      count <= '0;
      fail  <= 1'b0;
    end else if (restart || !run || !at_end) begin
      count <= '0;
    end else begin
      if (count != WIDTH'(CYCLES)) count <= count + 1'b1;
      if (count == WIDTH'(CYCLES - 1)) fail <= 1'b1;
    end
  end

endmodule
