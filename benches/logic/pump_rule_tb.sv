// =============================================================================
// pump_rule_tb.sv : pump code over a sweep of count pairs
// =============================================================================
`timescale 1ns / 1ps

module pump_rule_tb;

  logic [9:0] count_low;
  logic [9:0] count_high;
  logic [1:0] icp;

  pump_rule dut (
    .count_low  (count_low),
    .count_high (count_high),
    .icp        (icp)
  );

  // every lower count, with the upper count from 8 below it to 95 above
  initial begin
    for (int low = 0; low < 1024; low++) begin
      for (int step = -8; step < 96; step++) begin
        if (low + step >= 0 && low + step < 1024) begin
          count_low  = low[9:0];
          count_high = 10'(low + step);
          #1;
          $display("pump %0d %0d %0d", count_low, count_high, icp);
        end
      end
    end
    $finish;
  end

endmodule
