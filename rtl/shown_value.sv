// =============================================================================
// shown_value.sv : slow copy of a clk_div value for clk_ref
// =============================================================================
`timescale 1ns / 1ps

// shown changes once in 16 cycles, together with flag, and is taken on
// clk_ref after flag has passed a synchroniser.
module shown_value #(
  parameter int               WIDTH = 12,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] value,
  output logic [WIDTH-1:0] shown,
  output logic             flag
);

  logic [3:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      shown <= RESET;
      flag  <= 1'b0;
    end else begin
      count <= count + 1'b1;
      if (count == 4'd15) begin
        shown <= value;
        flag  <= !flag;
      end
    end
  end

endmodule
