// =============================================================================
// div_path_tb.sv : clk_div domain stepped from a stimulus file
// =============================================================================
`timescale 1ns / 1ps

module div_path_tb;

  logic        clk_div;
  logic        rst_n;
  logic        rst_trim_n;
  logic [4:0]  nint;
  logic [15:0] frac_num;
  logic [15:0] frac_den;
  logic [11:0] gain_init;
  logic [2:0]  mu_init;
  logic [2:0]  shift_init;
  logic        reload;
  logic        lms_run;
  logic        servo_run;
  logic        sign;
  logic        trim_request;
  logic [6:0]  trim_value;
  logic [4:0]  ratio;
  logic [7:0]  dtc_code;
  logic [11:0] gain_shown;
  logic        gain_flag;
  logic        cal_fail;
  logic        trim_done;
  logic [6:0]  trim;
  logic        trim_fail;
  logic [6:0]  trim_shown;
  logic        trim_flag;
  logic [6:0]  trim_before;

  div_path dut (.*);

  assign rst_trim_n = rst_n;

  // one word per edge: {trim_request, servo_run, reload, lms_run, sign}
  logic [4:0]   stimulus [0:65535];
  integer       edges;
  integer       gain_value;
  integer       mu_value;
  integer       shift_value;
  integer       trim_written;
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
    if (!$value$plusargs("shift=%d", shift_value)) shift_value = 6;
    if (!$value$plusargs("trim_value=%d", trim_written)) trim_written = 64;
    $readmemh(path, stimulus);

    gain_init  = gain_value[11:0];
    mu_init    = mu_value[2:0];
    shift_init = shift_value[2:0];
    trim_value = trim_written[6:0];
    clk_div    = 1'b0;
    rst_n      = 1'b1;
    {trim_request, servo_run, reload, lms_run, sign} = 5'b00000;
    #2 rst_n = 1'b0;
    #5 rst_n = 1'b1;

    // trim is read before each rising edge and after the falling edge that follows
    for (edge_index = 0; edge_index < edges; edge_index++) begin
      #4 {trim_request, servo_run, reload, lms_run, sign} = stimulus[edge_index];
      if (reload) gain_init = reload_gain[11:0];
      #6 clk_div = 1'b1;
      #1 trim_before = trim;
      #9 clk_div = 1'b0;
      #1 $display("edge %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_index, ratio, dtc_code,
                  dut.tracker.acc[32:21], dut.model.x, cal_fail, trim_before, trim, trim_fail, trim_done);
    end
    $finish;
  end

endmodule
