// =============================================================================
// regressor.sv : residue through a fixed loop model
// =============================================================================
`timescale 1ns / 1ps

module regressor (
  input  logic               clk_div,
  input  logic               rst_n,
  input  logic        [15:0] phase,
  output logic signed [18:0] x
);

  // ---------------------------------------------------------------------------
  // Sampled type-2 loop, Kp = 1/4 and Ki = 1/64
  // ---------------------------------------------------------------------------
  // x is the model's error for the residue less one half. Its double zero at
  // DC removes the mean residue, so no separate estimate is kept. The widths
  // hold every channel with a modulus up to 65535 with at least twice the
  // largest value seen in a sweep of them.
  logic signed [17:0] theta;
  logic signed [19:0] total;
  logic signed [18:0] u;
  logic signed [18:0] x_next;
  logic signed [19:0] total_next;
  logic signed [21:0] theta_sum;

  assign u          = {{4{~phase[15]}}, phase[14:0]};
  assign x_next     = u - {theta[17], theta};
  assign total_next = total + {x_next[18], x_next};
  assign theta_sum  = {{4{theta[17]}}, theta} + {{5{x_next[18]}}, x_next[18:2]}
                    + {{8{total_next[19]}}, total_next[19:6]};

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      x     <= '0;
      theta <= '0;
      total <= '0;
    end else begin
      x     <= x_next;
      theta <= theta_sum[17:0];
      total <= total_next;
    end
  end

endmodule
