// =============================================================================
// lock_detector.sv : divider cycles against reference cycles
// =============================================================================
`timescale 1ns / 1ps

module lock_detector (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       run,
  input  logic [1:0] window_code,
  input  logic [9:0] count,
  input  logic       outside,
  output logic       locked,
  output logic       miss
);

  localparam logic [2:0] WINDOWS = 3'd4;

  // ---------------------------------------------------------------------------
  // Window of 32, 64, 128 or 256 reference cycles
  // ---------------------------------------------------------------------------
  logic [8:0] window;
  logic [7:0] timer;
  logic [9:0] start;
  logic [9:0] cycles;
  logic [9:0] previous;
  logic       outside_seen;
  logic [2:0] good;
  logic       window_end;
  logic       window_good;
  logic       slip;

  assign window      = 9'd32 << window_code;
  assign window_end  = ({1'b0, timer} == window - 9'd1);
  assign cycles      = count - start;
  assign window_good = (cycles == {1'b0, window}) && !outside_seen && !outside;

  // In lock every divider edge falls a DTC delay after its clk_ref edge, so
  // each reference cycle sees exactly one divider cycle. A phase error that
  // moves the divider edge across clk_ref is taken as a slip at once,
  // because the loop would take it back within the window and leave its
  // count exact.
  assign slip = locked && (count - previous != 10'd1);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      previous     <= '0;
      timer        <= '0;
      start        <= '0;
      outside_seen <= 1'b0;
      good         <= '0;
      locked       <= 1'b0;
      miss         <= 1'b0;
    end else if (!run) begin
      previous     <= count;
      timer        <= '0;
      start        <= count;
      outside_seen <= 1'b0;
      good         <= '0;
      locked       <= 1'b0;
      miss         <= 1'b0;
    end else begin
      previous <= count;
      miss     <= slip;
      if (window_end) begin
        timer        <= '0;
        start        <= count;
        outside_seen <= 1'b0;
        if (window_good) begin
          if (good != WINDOWS) good <= good + 1'b1;
          if (good == WINDOWS - 3'd1) locked <= 1'b1;
        end else begin
          good   <= '0;
          locked <= 1'b0;
        end
        miss <= slip || (cycles != {1'b0, window});
      end else begin
        timer        <= timer + 1'b1;
        outside_seen <= outside_seen || outside;
      end
    end
  end

endmodule
