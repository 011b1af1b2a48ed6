// =============================================================================
// modulator.sv : fractional accumulator and noise-shaped DTC code
// =============================================================================
`timescale 1ns / 1ps

module modulator (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [4:0]  nint,
  input  logic [15:0] frac_num,
  input  logic [15:0] frac_den,
  input  logic [11:0] dtc_gain,
  output logic [4:0]  ratio,
  output logic [7:0]  dtc_code,
  output logic [15:0] residue
);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  // The accumulator is held as a 16-bit binary fraction (phase) with an exact
  // remainder modulo frac_den (part), so that acc / frac_den needs no divider
  // in the clocked path.
  logic        carry;
  logic [15:0] phase;
  logic [15:0] part;
  logic [19:0] error;

  // ---------------------------------------------------------------------------
  // Step constants
  // ---------------------------------------------------------------------------
  // frac_num * 2^16 = step_whole * frac_den + step_part. The divider is a
  // static path and is excluded from timing, so frac_num and frac_den must be
  // stable before clk_div runs.
  logic [15:0] step_whole;
  logic [16:0] step_part;

  always_comb begin
    step_part  = {1'b0, frac_num};
    step_whole = 16'd0;
    for (int bit_index = 15; bit_index >= 0; bit_index--) begin
      step_part = step_part << 1;
      if (step_part >= {1'b0, frac_den}) begin
        step_part             = step_part - {1'b0, frac_den};
        step_whole[bit_index] = 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Accumulator step
  // ---------------------------------------------------------------------------
  // part wraps when part + step_part >= frac_den. The threshold frac_den -
  // step_part is static, so the clocked path holds one compare and one adder.
  logic        integer_mode;
  logic [16:0] part_limit;
  logic        part_carry;
  logic [15:0] part_up;
  logic [15:0] part_wrap;
  logic        phase_carry;
  logic [15:0] phase_sum;
  logic        carry_next;
  logic [15:0] phase_next;
  logic [15:0] part_next;

  assign integer_mode             = (frac_num == 16'd0);
  assign part_limit               = {1'b0, frac_den} - step_part;
  assign part_carry               = ({1'b0, part} >= part_limit);
  assign part_up                  = part + step_part[15:0];
  assign part_wrap                = part - part_limit[15:0];
  assign {phase_carry, phase_sum} = {1'b0, phase} + {1'b0, step_whole} + {16'd0, part_carry};

  assign carry_next = !integer_mode && phase_carry;
  assign phase_next = integer_mode ? 16'd0 : phase_sum;
  assign part_next  = integer_mode ? 16'd0 : part_carry ? part_wrap : part_up;

  // ratio is combinational so that its reset value follows nint without a clock
  assign ratio   = nint + {4'd0, carry};
  assign residue = phase;

  // ---------------------------------------------------------------------------
  // Code G * (1 - phase), noise shaped
  // ---------------------------------------------------------------------------
  // G * (2^16 - phase) is written as G * ~phase + G, so that one
  // multiply-add tree holds the product, the constant and the carried error.
  logic [28:0] total;

  assign total = {17'd0, dtc_gain} * {13'd0, ~phase} + {17'd0, dtc_gain} + {9'd0, error};

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  // The code is taken from phase before phase steps, so each code follows the
  // carry of its own step by one edge.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      carry    <= 1'b0;
      phase    <= 16'd0;
      part     <= 16'd0;
      error    <= 20'd0;
      dtc_code <= 8'd0;
    end else begin
      carry    <= carry_next;
      phase    <= phase_next;
      part     <= part_next;
      error    <= total[19:0];
      dtc_code <= total[28] ? 8'd255 : total[27:20];
    end
  end

endmodule
