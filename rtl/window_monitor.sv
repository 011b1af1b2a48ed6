// =============================================================================
// window_monitor.sv : vctrl outside the window for 64 cycles
// =============================================================================
`timescale 1ns / 1ps

module window_monitor (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic run,
  input  logic outside,
  output logic alarm
);

  localparam logic [6:0] ALARM_CYCLES = 7'd64;

  logic [6:0] cycles;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      cycles <= '0;
      alarm  <= 1'b0;
    end else if (!run || !outside) begin
      cycles <= '0;
      alarm  <= 1'b0;
    end else begin
      if (cycles != ALARM_CYCLES) cycles <= cycles + 1'b1;
      alarm <= (cycles == ALARM_CYCLES - 7'd1);
    end
  end

endmodule
