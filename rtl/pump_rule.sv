// =============================================================================
// pump_rule.sv : pump code from the two ladder-tap counts
// =============================================================================
`timescale 1ns / 1ps

module pump_rule (
  input  logic [9:0] count_low,
  input  logic [9:0] count_high,
  output logic [1:0] icp
);

  localparam logic signed [10:0] TARGET = 11'sd256;

  // -------------------------------------------------------------------------
  // Limits on the count difference
  // -------------------------------------------------------------------------
  // The ring's slope falls away from the taps, so the row of limits follows
  // the lower count's offset from TARGET, that is how far the locked vctrl
  // lies from the taps.
  localparam logic signed [10:0] OFFSET_LOW  = -11'sd20;
  localparam logic signed [10:0] OFFSET_HIGH =  11'sd20;

  // offset below -20
  localparam logic signed [10:0] LIMIT_3_LOW  = 11'sd14;
  localparam logic signed [10:0] LIMIT_2_LOW  = 11'sd24;
  localparam logic signed [10:0] LIMIT_1_LOW  = 11'sd42;

  // offset -20 to 19
  localparam logic signed [10:0] LIMIT_3_MID  = 11'sd13;
  localparam logic signed [10:0] LIMIT_2_MID  = 11'sd20;
  localparam logic signed [10:0] LIMIT_1_MID  = 11'sd32;

  // offset 20 and more
  localparam logic signed [10:0] LIMIT_3_HIGH = 11'sd11;
  localparam logic signed [10:0] LIMIT_2_HIGH = 11'sd15;
  localparam logic signed [10:0] LIMIT_1_HIGH = 11'sd26;

  // -------------------------------------------------------------------------
  // Rule
  // -------------------------------------------------------------------------
  logic signed [10:0] difference;
  logic signed [10:0] offset;
  logic signed [10:0] limit_3;
  logic signed [10:0] limit_2;
  logic signed [10:0] limit_1;

  assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign offset     = $signed({1'b0, count_low}) - TARGET;

  always_comb begin
    if (offset < OFFSET_LOW) begin
      limit_3 = LIMIT_3_LOW;
      limit_2 = LIMIT_2_LOW;
      limit_1 = LIMIT_1_LOW;
    end else if (offset < OFFSET_HIGH) begin
      limit_3 = LIMIT_3_MID;
      limit_2 = LIMIT_2_MID;
      limit_1 = LIMIT_1_MID;
    end else begin
      limit_3 = LIMIT_3_HIGH;
      limit_2 = LIMIT_2_HIGH;
      limit_1 = LIMIT_1_HIGH;
    end

    if (difference < limit_3)      icp = 2'd3;
    else if (difference < limit_2) icp = 2'd2;
    else if (difference < limit_1) icp = 2'd1;
    else                           icp = 2'd0;
  end

endmodule
