// =============================================================================
// reset_tb.sv : outputs of the logic after reset, with and without clk_div
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_ref;
  logic        clk_div;
  logic        rst_n;
  logic        sel;
  logic        enable;
  logic        write;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic [15:0] rdata;
  logic        sign;
  logic        vhi;
  logic        vlo;
  logic [3:0]  band;
  logic [4:0]  ratio;
  logic [7:0]  dtc_code;
  logic [6:0]  trim;
  logic [1:0]  icp;
  logic        cp_en;
  logic        preset;
  logic        preset_hi;
  logic        start;
  logic        fast;
  logic        bias_en_n;
  logic        lock;
  logic        irq;
  logic        div_running;

  lumphase_ctrl dut (.*);

  // ---------------------------------------------------------------------------
  // Clocks: 50 MHz reference, divider at 667/13.33 MHz when it runs
  // ---------------------------------------------------------------------------
  initial begin
    clk_ref = 1'b0;
    forever #10 clk_ref = !clk_ref;
  end

  initial begin
    clk_div = 1'b0;
    #3.3;
    forever #10.1 if (div_running) clk_div = !clk_div;
  end

  // ---------------------------------------------------------------------------
  // Count of output bits that are X or Z
  // ---------------------------------------------------------------------------
  logic [49:0] outputs;

  assign outputs = {rdata, band, ratio, dtc_code, trim, icp, cp_en, preset, preset_hi, start, fast,
                    bias_en_n, lock, irq};

  function automatic int unknown_bits(input logic [49:0] value);
    int total = 0;
    for (int bit_index = 0; bit_index < 50; bit_index++) begin
      if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) total++;
    end
    return total;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // rst_n starts high so that Icarus sees its falling edge.
  int asserted;
  int released;

  initial begin
    div_running = !$test$plusargs("div_stopped");
    rst_n  = 1'b1;
    sel    = 1'b0;
    enable = 1'b0;
    write  = 1'b0;
    addr   = '0;
    wdata  = '0;
    sign   = 1'b0;
    vhi    = 1'b0;
    vlo    = 1'b0;

    #5 rst_n = 1'b0;
    #200 asserted = unknown_bits(outputs);
    rst_n = 1'b1;
    #400 released = unknown_bits(outputs);

    $display("clk_div %s", div_running ? "running" : "stopped");
    $display("unknown_in_reset = %0d", asserted);
    $display("unknown_after_release = %0d", released);
    $display("outputs %b", outputs);
    $finish;
  end

endmodule
