// =============================================================================
// div_path_tb.sv : clk_div domain stepped from a stimulus file
// =============================================================================
`timescale 1ns / 1ps

module div_path_tb;

  logic        clk_div;
  logic        rst_n;
  logic [4:0]  nint;
  logic [15:0] frac_num;
  logic [15:0] frac_den;
  logic [11:0] gain_init;
  logic [2:0]  mu_init;
  logic        reload;
  logic        lms_run;
  logic        sign;
  logic [4:0]  ratio;
  logic [7:0]  dtc_code;
  logic [11:0] gain_shown;
  logic        gain_flag;
  logic        cal_fail;

  div_path dut (.*);

  // one word per edge: {reload, lms_run, sign}
  logic [2:0]   stimulus [0:65535];
  integer       edges;
  integer       gain_value;
  integer       mu_value;
  integer       reload_gain;
  integer       edge_index;
  string        path;

  initial begin
    if (!$value$plusargs("stimulus=%s", path))   $fatal(1, "div_path_tb: +stimulus= missing");
    if (!$value$plusargs("edges=%d", edges))      $fatal(1, "div_path_tb: +edges= missing");
    if (!$value$plusargs("nint=%d", nint))        $fatal(1, "div_path_tb: +nint= missing");
    if (!$value$plusargs("frac_num=%d", frac_num)) $fatal(1, "div_path_tb: +frac_num= missing");
    if (!$value$plusargs("frac_den=%d", frac_den)) $fatal(1, "div_path_tb: +frac_den= missing");
    if (!$value$plusargs("gain=%d", gain_value))  $fatal(1, "div_path_tb: +gain= missing");
    if (!$value$plusargs("mu=%d", mu_value))      $fatal(1, "div_path_tb: +mu= missing");
    if (!$value$plusargs("reload_gain=%d", reload_gain)) reload_gain = gain_value;
    $readmemh(path, stimulus);

    gain_init = gain_value[11:0];
    mu_init   = mu_value[2:0];
    clk_div   = 1'b0;
    rst_n     = 1'b1;
    {reload, lms_run, sign} = 3'b000;
    #2 rst_n = 1'b0;
    #5 rst_n = 1'b1;

    for (edge_index = 0; edge_index < edges; edge_index++) begin
      #4 {reload, lms_run, sign} = stimulus[edge_index];
      if (reload) gain_init = reload_gain[11:0];
      #6 clk_div = 1'b1;
      #1 $display("edge %0d %0d %0d %0d %0d %0d", edge_index, ratio, dtc_code, dut.tracker.acc[32:21],
                  dut.model.x, cal_fail);
      #9 clk_div = 1'b0;
    end
    $finish;
  end

endmodule
