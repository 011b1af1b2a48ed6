// =============================================================================
// cycle_count.sv : divider cycle count seen from clk_ref
// =============================================================================
`timescale 1ns / 1ps

module cycle_count #(
  parameter int WIDTH = 10
) (
  input  logic             clk_ref,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  // One bit of gray changes per divider cycle, so a sample taken while it
  // changes is either the old or the new count.
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary;

  synchronizer #(.WIDTH(WIDTH)) sync_gray (
    .clk   (clk_ref),
    .rst_n (rst_n),
    .in    (gray),
    .out   (gray_sync)
  );

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      to_binary[bit_index] = ^(code >> bit_index);
    end
  endfunction

  assign binary = to_binary(gray_sync);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else        count <= binary;
  end

endmodule
