// =============================================================================
// gain_tracker.sv : LMS update of the DTC gain
// =============================================================================
`timescale 1ns / 1ps

module gain_tracker (
  input  logic               clk_div,
  input  logic               rst_n,
  input  logic               load,
  input  logic        [11:0] load_gain,
  input  logic        [2:0]  load_mu,
  input  logic               run,
  input  logic signed [18:0] x,
  input  logic               sign,
  output logic        [11:0] gain,
  output logic               cal_fail
);

  localparam logic [32:0] TOP        = '1;
  localparam int          END_CYCLES = 4096;

  // ---------------------------------------------------------------------------
  // G <- G - mu * sign * x, held between 0 and TOP
  // ---------------------------------------------------------------------------
  // The accumulator is G in codes with 25 fraction bits, so x (2^-16 of a
  // period) shifted left by 7 - mu moves G by x * 2^-(mu + 2) codes.
  logic        [32:0] acc;
  logic        [2:0]  mu;
  logic signed [25:0] step;
  logic signed [34:0] sum;
  logic        [32:0] acc_next;
  logic               at_end;

  assign step = $signed({{7{x[18]}}, x}) <<< (3'd7 - mu);
  assign sum  = sign ? $signed({2'b00, acc}) - step : $signed({2'b00, acc}) + step;

  assign acc_next = (sum < 0)                      ? '0
                  : (sum > $signed({2'b00, TOP})) ? TOP
                  :                                 sum[32:0];

  // The end is the first or last code rather than the clamp, because the
  // updates dither a held gain off the clamp.
  assign at_end = (acc_next[32:25] == 8'd0) || (acc_next[32:25] == 8'd255);
  assign gain   = acc[32:21];

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      acc <= '0;
      mu  <= '0;
    end else if (load) begin
      acc <= {load_gain, 21'd0};
      mu  <= load_mu;
    end else if (run) begin
      acc <= acc_next;
    end
  end

  end_hold #(.CYCLES(END_CYCLES)) hold (
    .clk     (clk_div),
    .rst_n   (rst_n),
    .clear   (1'b0),
    .restart (load),
    .run     (run),
    .at_end  (at_end),
    .fail    (cal_fail)
  );

endmodule
