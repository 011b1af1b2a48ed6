// =============================================================================
// gray_counter.sv : Gray count of divider cycles
// =============================================================================
`timescale 1ns / 1ps

module gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk_div,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  // gray is a register of its own, so the clk_ref side never sees a glitch
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
