// =============================================================================
// logic_tb.sv : the control logic as the plant bench drives it
// =============================================================================
`timescale 1ns / 1ps

module logic_tb (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        sel,
  input  logic        enable,
  input  logic        write,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        sign,
  input  logic        vhi,
  input  logic        vlo,
  output logic [15:0] rdata,
  output logic [17:0] control,
  output logic [28:0] divider,
  output logic [13:0] search,
  output logic [6:0]  trim
);

  // ---------------------------------------------------------------------------
  // Data inputs 1 ps behind the bench
  // ---------------------------------------------------------------------------
  // The bench writes data on the same time step as a clock edge, and the
  // delay makes every such write land after the edge.
  logic        sel_d;
  logic        enable_d;
  logic        write_d;
  logic [3:0]  addr_d;
  logic [15:0] wdata_d;
  logic        sign_d;
  logic        vhi_d;
  logic        vlo_d;

  assign #0.001 sel_d    = sel;
  assign #0.001 enable_d = enable;
  assign #0.001 write_d  = write;
  assign #0.001 addr_d   = addr;
  assign #0.001 wdata_d  = wdata;
  assign #0.001 sign_d   = sign;
  assign #0.001 vhi_d    = vhi;
  assign #0.001 vlo_d    = vlo;

  // ---------------------------------------------------------------------------
  // Logic and packed outputs
  // ---------------------------------------------------------------------------
  logic [3:0] band;
  logic [4:0] ratio;
  logic [7:0] dtc_code;
  logic [1:0] icp;
  logic       cp_en;
  logic       preset;
  logic       preset_hi;
  logic       start;
  logic       fast;
  logic       bias_en_n;
  logic       lock;
  logic       irq;

  lumphase_ctrl dut (
    .clk_ref   (clk_ref),
    .clk_div   (clk_div),
    .rst_n     (rst_n),
    .sel       (sel_d),
    .enable    (enable_d),
    .write     (write_d),
    .addr      (addr_d),
    .wdata     (wdata_d),
    .rdata     (rdata),
    .sign      (sign_d),
    .vhi       (vhi_d),
    .vlo       (vlo_d),
    .band      (band),
    .ratio     (ratio),
    .dtc_code  (dtc_code),
    .trim      (trim),
    .icp       (icp),
    .cp_en     (cp_en),
    .preset    (preset),
    .preset_hi (preset_hi),
    .start     (start),
    .fast      (fast),
    .bias_en_n (bias_en_n),
    .lock      (lock),
    .irq       (irq)
  );

  assign control = {dut.state, band, icp, cp_en, preset, preset_hi, start, fast, bias_en_n, lock, irq};
  assign divider = {dut.path.residue_code, ratio, dtc_code};

  // band search and pump code, seen from inside the sequencer
  assign search = {dut.control.slot_done, dut.control.step, dut.control.result};

endmodule
