// =============================================================================
// lumphase_ctrl.sv : control logic of the clock generator
// =============================================================================
`timescale 1ns / 1ps

module lumphase_ctrl (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_n,

  input  logic        sel,
  input  logic        enable,
  input  logic        write,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  input  logic        sign,
  input  logic        vhi,
  input  logic        vlo,

  output logic [3:0]  band,
  output logic [4:0]  ratio,
  output logic [7:0]  dtc_code,
  output logic [6:0]  trim,
  output logic [1:0]  icp,
  output logic        cp_en,
  output logic        preset,
  output logic        preset_hi,
  output logic        start,
  output logic        fast,
  output logic        bias_en_n,
  output logic        lock,
  output logic        irq
);

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------
  // The clk_div domains take their reset without a clock, because clk_div is
  // still until the ring runs. The modulator's domain is also held whenever
  // the sequencer stops the ring or restarts it for a new channel.
  logic rst_ref_n;
  logic rst_count_n;
  logic rst_path_n;
  logic div_run;

  reset_sync reset_ref (
    .clk    (clk_ref),
    .arst_n (rst_n),
    .rst_n  (rst_ref_n)
  );

  reset_sync reset_count (
    .clk    (clk_div),
    .arst_n (rst_n),
    .rst_n  (rst_count_n)
  );

  reset_sync reset_path (
    .clk    (clk_div),
    .arst_n (rst_n && div_run),
    .rst_n  (rst_path_n)
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic        run_enable;
  logic        retrain;
  logic        cal_en;
  logic        band_manual;
  logic        icp_manual;
  logic        trim_manual;
  logic [3:0]  band_value;
  logic [1:0]  icp_value;
  logic [1:0]  window_code;
  logic [4:0]  nint;
  logic [15:0] frac_num;
  logic [15:0] frac_den;
  logic [11:0] gain_init;
  logic [2:0]  mu_init;
  logic [2:0]  shift_init;
  logic        hold_request;
  logic        reload;
  logic        trim_request;
  logic [6:0]  trim_value;
  logic [3:0]  state;
  logic [9:0]  kvco;
  logic        lock_lost;
  logic        alarm;
  logic [11:0] gain_shown;
  logic        gain_flag;
  logic        gain_flag_sync;
  logic        cal_fail;
  logic        cal_fail_sync;
  logic        trim_done;
  logic        trim_done_sync;
  logic        trim_fail;
  logic        trim_fail_sync;
  logic [6:0]  trim_shown;
  logic        trim_flag;
  logic        trim_flag_sync;
  logic        vhi_sync;
  logic        vlo_sync;

  registers bus (
    .clk_ref      (clk_ref),
    .rst_n        (rst_ref_n),
    .sel          (sel),
    .enable       (enable),
    .write        (write),
    .addr         (addr),
    .wdata        (wdata),
    .rdata        (rdata),
    .run_enable   (run_enable),
    .retrain      (retrain),
    .cal_en       (cal_en),
    .band_manual  (band_manual),
    .icp_manual   (icp_manual),
    .trim_manual  (trim_manual),
    .band_value   (band_value),
    .icp_value    (icp_value),
    .window_code  (window_code),
    .nint         (nint),
    .frac_num     (frac_num),
    .frac_den     (frac_den),
    .gain_init    (gain_init),
    .mu_init      (mu_init),
    .shift_init   (shift_init),
    .hold_request (hold_request),
    .reload       (reload),
    .trim_request (trim_request),
    .trim_value   (trim_value),
    .div_run      (div_run),
    .lock         (lock),
    .lock_lost    (lock_lost),
    .alarm        (alarm),
    .state        (state),
    .band         (band),
    .icp          (icp),
    .kvco         (kvco),
    .gain_shown   (gain_shown),
    .gain_flag    (gain_flag_sync),
    .cal_fail     (cal_fail_sync),
    .trim_done    (trim_done_sync),
    .trim_fail    (trim_fail_sync),
    .trim_shown   (trim_shown),
    .trim_flag    (trim_flag_sync),
    .vhi          (vhi_sync),
    .vlo          (vlo_sync),
    .irq          (irq)
  );

  // ---------------------------------------------------------------------------
  // Crossings into clk_ref
  // ---------------------------------------------------------------------------
  logic [9:0] gray;
  logic [9:0] count;

  synchronizer #(.WIDTH(7)) sync_ref (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .in    ({vhi, vlo, cal_fail, gain_flag, trim_done, trim_fail, trim_flag}),
    .out   ({vhi_sync, vlo_sync, cal_fail_sync, gain_flag_sync, trim_done_sync, trim_fail_sync,
             trim_flag_sync})
  );

  cycle_count divider_cycles (
    .clk_ref (clk_ref),
    .rst_n   (rst_ref_n),
    .gray    (gray),
    .count   (count)
  );

  // ---------------------------------------------------------------------------
  // Sequencer, lock detector and window monitor
  // ---------------------------------------------------------------------------
  logic lms_run;
  logic servo_run;
  logic detect_run;
  logic monitor_run;
  logic locked;
  logic miss;

  sequencer control (
    .clk_ref      (clk_ref),
    .rst_n        (rst_ref_n),
    .run_enable   (run_enable),
    .retrain      (retrain),
    .calibrate    (cal_en && (frac_num != 16'd0)),
    .band_manual  (band_manual),
    .icp_manual   (icp_manual),
    .trim_manual  (trim_manual),
    .band_value   (band_value),
    .icp_value    (icp_value),
    .hold_request (hold_request),
    .count        (count),
    .locked       (locked),
    .miss         (miss),
    .alarm        (alarm),
    .state        (state),
    .band         (band),
    .icp          (icp),
    .kvco         (kvco),
    .bias_en_n    (bias_en_n),
    .fast         (fast),
    .start        (start),
    .preset       (preset),
    .preset_hi    (preset_hi),
    .cp_en        (cp_en),
    .div_run      (div_run),
    .lms_run      (lms_run),
    .servo_run    (servo_run),
    .detect_run   (detect_run),
    .monitor_run  (monitor_run),
    .lock         (lock),
    .lock_lost    (lock_lost)
  );

  lock_detector detector (
    .clk_ref     (clk_ref),
    .rst_n       (rst_ref_n),
    .run         (detect_run),
    .window_code (window_code),
    .count       (count),
    .outside     (vhi_sync || vlo_sync),
    .locked      (locked),
    .miss        (miss)
  );

  window_monitor monitor (
    .clk_ref (clk_ref),
    .rst_n   (rst_ref_n),
    .run     (monitor_run),
    .outside (vhi_sync || vlo_sync),
    .alarm   (alarm)
  );

  // ---------------------------------------------------------------------------
  // clk_div domain
  // ---------------------------------------------------------------------------
  gray_counter divider_gray (
    .clk_div (clk_div),
    .rst_n   (rst_count_n),
    .gray    (gray)
  );

  div_path path (
    .clk_div      (clk_div),
    .rst_n        (rst_path_n),
    .rst_trim_n   (rst_count_n),
    .nint         (nint),
    .frac_num     (frac_num),
    .frac_den     (frac_den),
    .gain_init    (gain_init),
    .mu_init      (mu_init),
    .shift_init   (shift_init),
    .reload       (reload),
    .lms_run      (lms_run),
    .servo_run    (servo_run),
    .sign         (sign),
    .trim_request (trim_request),
    .trim_value   (trim_value),
    .ratio        (ratio),
    .dtc_code     (dtc_code),
    .gain_shown   (gain_shown),
    .gain_flag    (gain_flag),
    .cal_fail     (cal_fail),
    .trim_done    (trim_done),
    .trim         (trim),
    .trim_fail    (trim_fail),
    .trim_shown   (trim_shown),
    .trim_flag    (trim_flag)
  );

endmodule
