// =============================================================================
// pump_rule.sv : pump code from the two ladder-tap counts
// =============================================================================
`timescale 1ns / 1ps

module pump_rule (
  input  logic [9:0] count_low,
  input  logic [9:0] count_high,
  output logic [1:0] icp
);

  // count difference between the ladder taps below which icp 3, 2 or 1 is chosen
  localparam logic signed [10:0] LIMIT_3 = 11'sd17;
  localparam logic signed [10:0] LIMIT_2 = 11'sd24;
  localparam logic signed [10:0] LIMIT_1 = 11'sd41;

  logic signed [10:0] difference;

  assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});

  always_comb begin
    if (difference < LIMIT_3)      icp = 2'd3;
    else if (difference < LIMIT_2) icp = 2'd2;
    else if (difference < LIMIT_1) icp = 2'd1;
    else                           icp = 2'd0;
  end

endmodule
