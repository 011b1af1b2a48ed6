// =============================================================================
// offset_servo.sv : arbiter trim from the counted sign
// =============================================================================
`timescale 1ns / 1ps

module offset_servo (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       load,
  input  logic [2:0] load_shift,
  input  logic       run,
  input  logic       sign,
  input  logic       write_request,
  input  logic [6:0] write_value,
  output logic       write_done,
  output logic [6:0] trim,
  output logic       trim_fail,
  output logic [6:0] trim_shown,
  output logic       trim_flag
);

  localparam logic [6:0] TRIM_RESET  = 7'd64;
  localparam logic [2:0] SHIFT_RESET = 3'd6;
  localparam int         END_CYCLES  = 4096;

  // ---------------------------------------------------------------------------
  // Register write from clk_ref
  // ---------------------------------------------------------------------------
  // A four-phase handshake rather than a toggle, because the ring and so
  // clk_div can stop between two writes. write_value is held from the
  // request until write_done has been seen low again on clk_ref.
  logic request_sync;
  logic written;

  synchronizer #(.WIDTH(1)) sync_request (
    .clk   (clk_div),
    .rst_n (rst_n),
    .in    (write_request),
    .out   (request_sync)
  );

  assign written = request_sync && !write_done;

  // ---------------------------------------------------------------------------
  // Count of sign, one trim step at +-2^S
  // ---------------------------------------------------------------------------
  logic        [6:0]  target;
  logic        [2:0]  shift;
  logic signed [7:0]  count;
  logic signed [8:0]  limit;
  logic signed [8:0]  count_next;
  logic               step_up;
  logic               step_down;
  logic        [6:0]  target_next;
  logic               at_end;

  assign limit       = 9'sd1 <<< shift;
  assign count_next  = {count[7], count} + (sign ? 9'sd1 : -9'sd1);
  assign step_up     = (count_next == limit);
  assign step_down   = (count_next == -limit);
  assign target_next = (step_up && target != 7'd127) ? target + 7'd1
                     : (step_down && target != 7'd0) ? target - 7'd1
                     :                                  target;
  assign at_end      = (target_next == 7'd0) || (target_next == 7'd127);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      target     <= TRIM_RESET;
      shift      <= SHIFT_RESET;
      count      <= '0;
      write_done <= 1'b0;
    end else begin
      if (request_sync) begin
        if (!write_done) write_done <= 1'b1;
      end else begin
        write_done <= 1'b0;
      end

      if (load) shift <= load_shift;

      if (written) begin
        target <= write_value;
        count  <= '0;
      end else if (load) begin
        count  <= '0;
      end else if (run) begin
        target <= target_next;
        count  <= (step_up || step_down) ? 8'sd0 : count_next[7:0];
      end
    end
  end

  end_hold #(.CYCLES(END_CYCLES)) hold (
    .clk     (clk_div),
    .rst_n   (rst_n),
    .clear   (written),
    .restart (load),
    .run     (run),
    .at_end  (at_end),
    .fail    (trim_fail)
  );

  // ---------------------------------------------------------------------------
  // Trim output
  // ---------------------------------------------------------------------------
  // The loads switch half a divider period away from the arbiter's decision,
  // which is made at the rising edge, so a step never meets a decision.
  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) trim <= TRIM_RESET;
    else        trim <= target;
  end

  // ---------------------------------------------------------------------------
  // Trim shown to clk_ref
  // ---------------------------------------------------------------------------
  shown_value #(.WIDTH(7), .RESET(TRIM_RESET)) show (
    .clk   (clk_div),
    .rst_n (rst_n),
    .value (trim),
    .shown (trim_shown),
    .flag  (trim_flag)
  );

endmodule
