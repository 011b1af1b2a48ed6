// =============================================================================
// modulator_cosim.sv : modulator with its settings from plusargs
// =============================================================================
`timescale 1ns / 1ps

module modulator_cosim (
  input  logic       clk_div,
  input  logic       rst_n,
  output logic [4:0] ratio,
  output logic [7:0] dtc_code
);

  logic [4:0]  nint;
  logic [15:0] frac_num;
  logic [15:0] frac_den;
  logic [11:0] dtc_gain;

  // Settings are read once at time 0. A missing one stops the run, because a
  // default would let a deck pass with the wrong channel.
  initial begin
    if (!$value$plusargs("nint=%d", nint))         $fatal(1, "modulator_cosim: +nint= missing");
    if (!$value$plusargs("frac_num=%d", frac_num)) $fatal(1, "modulator_cosim: +frac_num= missing");
    if (!$value$plusargs("frac_den=%d", frac_den)) $fatal(1, "modulator_cosim: +frac_den= missing");
    if (!$value$plusargs("dtc_gain=%d", dtc_gain)) $fatal(1, "modulator_cosim: +dtc_gain= missing");
  end

  modulator core (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .nint     (nint),
    .frac_num (frac_num),
    .frac_den (frac_den),
    .dtc_gain (dtc_gain),
    .ratio    (ratio),
    .dtc_code (dtc_code)
  );

endmodule
