// =============================================================================
// div_path.sv : clk_div domain, modulator and gain calibration
// =============================================================================
`timescale 1ns / 1ps

module div_path (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        rst_trim_n,
  input  logic [4:0]  nint,
  input  logic [15:0] frac_num,
  input  logic [15:0] frac_den,
  input  logic [11:0] gain_init,
  input  logic [2:0]  mu_init,
  input  logic [2:0]  shift_init,
  input  logic        reload,
  input  logic        lms_run,
  input  logic        servo_run,
  input  logic        sign,
  input  logic        trim_request,
  input  logic [6:0]  trim_value,
  output logic [4:0]  ratio,
  output logic [7:0]  dtc_code,
  output logic [11:0] gain_shown,
  output logic        gain_flag,
  output logic        cal_fail,
  output logic        trim_done,
  output logic [6:0]  trim,
  output logic        trim_fail,
  output logic [6:0]  trim_shown,
  output logic        trim_flag
);

  // ---------------------------------------------------------------------------
  // Crossings from clk_ref
  // ---------------------------------------------------------------------------
  // nint, frac_num, frac_den, gain_init, mu_init and shift_init change only
  // while this domain is held in reset, or, for the gain, mu and shift alone,
  // together with reload, which is seen here two flip-flops later. They are
  // read without synchronisers and are held for 15 clk_ref cycles after a
  // change.
  logic reload_sync;
  logic run_sync;
  logic servo_sync;
  logic reload_seen;
  logic loaded;
  logic load;

  synchronizer #(.WIDTH(3)) sync_control (
    .clk   (clk_div),
    .rst_n (rst_n),
    .in    ({reload, lms_run, servo_run}),
    .out   ({reload_sync, run_sync, servo_sync})
  );

  assign load = !loaded || (reload_sync != reload_seen);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      loaded      <= 1'b0;
      reload_seen <= 1'b0;
    end else begin
      loaded      <= 1'b1;
      reload_seen <= reload_sync;
    end
  end

  // ---------------------------------------------------------------------------
  // Modulator
  // ---------------------------------------------------------------------------
  // An integer channel runs the DTC at code 0, so it carries none of the
  // DTC's delay and noise.
  logic [11:0] gain;
  logic [11:0] gain_used;
  logic [11:0] gain_coded;
  logic [15:0] phase;

  assign gain_used  = loaded ? gain : gain_init;
  assign gain_coded = (frac_num == 16'd0) ? 12'd0 : gain_used;

  modulator core (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .nint     (nint),
    .frac_num (frac_num),
    .frac_den (frac_den),
    .dtc_gain (gain_coded),
    .ratio    (ratio),
    .dtc_code (dtc_code),
    .residue  (phase)
  );

  // ---------------------------------------------------------------------------
  // Residue pipeline and sign sample
  // ---------------------------------------------------------------------------
  // The code registered at edge m serves reference edge m + 1, whose sign is
  // retimed half a reference period later and sampled here at edge m + 2.
  // The residue follows two registers behind, so regressor and sign meet at
  // edge m + 2 and the gain moves at m + 3.
  logic [15:0]        residue_code;
  logic [15:0]        residue_held;
  logic               sign_held;
  logic signed [18:0] x;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      residue_code <= '0;
      residue_held <= '0;
      sign_held    <= 1'b0;
    end else begin
      residue_code <= phase;
      residue_held <= residue_code;
      sign_held    <= sign;
    end
  end

  regressor model (
    .clk_div (clk_div),
    .rst_n   (rst_n),
    .phase   (residue_held),
    .x       (x)
  );

  // ---------------------------------------------------------------------------
  // Gain
  // ---------------------------------------------------------------------------
  gain_tracker tracker (
    .clk_div   (clk_div),
    .rst_n     (rst_n),
    .load      (load),
    .load_gain (gain_init),
    .load_mu   (mu_init),
    .run       (run_sync && (frac_num != 16'd0)),
    .x         (x),
    .sign      (sign_held),
    .gain      (gain),
    .cal_fail  (cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Arbiter trim
  // ---------------------------------------------------------------------------
  // The trim is kept through a restart of this domain, so the servo takes
  // the chip reset alone.
  offset_servo servo (
    .clk_div       (clk_div),
    .rst_n         (rst_trim_n),
    .load          (load),
    .load_shift    (shift_init),
    .run           (servo_sync),
    .sign          (sign_held),
    .write_request (trim_request),
    .write_value   (trim_value),
    .write_done    (trim_done),
    .trim          (trim),
    .trim_fail     (trim_fail),
    .trim_shown    (trim_shown),
    .trim_flag     (trim_flag)
  );

  // ---------------------------------------------------------------------------
  // Gain shown to clk_ref
  // ---------------------------------------------------------------------------
  shown_value #(.WIDTH(12)) show (
    .clk   (clk_div),
    .rst_n (rst_n),
    .value (gain_used),
    .shown (gain_shown),
    .flag  (gain_flag)
  );

endmodule
