// =============================================================================
// registers.sv : bus registers, commit and status
// =============================================================================
`timescale 1ns / 1ps

module registers (
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic        sel,
  input  logic        enable,
  input  logic        write,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  output logic        run_enable,
  output logic        retrain,
  output logic        cal_en,
  output logic        band_manual,
  output logic        icp_manual,
  output logic        trim_manual,
  output logic [3:0]  band_value,
  output logic [1:0]  icp_value,
  output logic [1:0]  window_code,

  output logic [4:0]  nint,
  output logic [15:0] frac_num,
  output logic [15:0] frac_den,
  output logic [11:0] gain_init,
  output logic [2:0]  mu_init,
  output logic [2:0]  shift_init,
  output logic        hold_request,
  output logic        reload,
  output logic        trim_request,
  output logic [6:0]  trim_value,

  input  logic        div_run,
  input  logic        lock,
  input  logic        lock_lost,
  input  logic        alarm,
  input  logic [3:0]  state,
  input  logic [3:0]  band,
  input  logic [1:0]  icp,
  input  logic [9:0]  kvco,
  input  logic [11:0] gain_shown,
  input  logic        gain_flag,
  input  logic        cal_fail,
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic [6:0]  trim_shown,
  input  logic        trim_flag,
  input  logic        vhi,
  input  logic        vlo,
  output logic        irq
);

  // ---------------------------------------------------------------------------
  // Map
  // ---------------------------------------------------------------------------
  localparam logic [3:0] A_CTRL     = 4'h0;
  localparam logic [3:0] A_NINT     = 4'h1;
  localparam logic [3:0] A_FRAC_NUM = 4'h2;
  localparam logic [3:0] A_FRAC_DEN = 4'h3;
  localparam logic [3:0] A_BAND     = 4'h4;
  localparam logic [3:0] A_ICP      = 4'h5;
  localparam logic [3:0] A_DTC_GAIN = 4'h6;
  localparam logic [3:0] A_LMS_MU   = 4'h7;
  localparam logic [3:0] A_LOCK_CFG = 4'h8;
  localparam logic [3:0] A_STATUS   = 4'h9;
  localparam logic [3:0] A_GAIN     = 4'hA;
  localparam logic [3:0] A_KVCO     = 4'hB;
  localparam logic [3:0] A_TRIM     = 4'hC;

  localparam logic [4:0]  NINT_RESET     = 5'd13;
  localparam logic [15:0] FRAC_NUM_RESET = 16'd1;
  localparam logic [15:0] FRAC_DEN_RESET = 16'd3;
  localparam logic [11:0] GAIN_RESET     = 12'd1958;
  localparam logic [2:0]  MU_RESET       = 3'd2;
  localparam logic [2:0]  SHIFT_RESET    = 3'd6;
  localparam logic [6:0]  TRIM_RESET     = 7'd64;
  localparam logic [3:0]  GUARD_CYCLES   = 4'd15;

  // ---------------------------------------------------------------------------
  // Bus writes
  // ---------------------------------------------------------------------------
  logic        write_access;
  logic [4:0]  irq_enable;
  logic [4:0]  nint_pending;
  logic [15:0] num_pending;
  logic [15:0] den_pending;
  logic [11:0] gain_pending;
  logic [2:0]  mu_pending;
  logic [2:0]  shift_pending;

  assign write_access = sel && enable && write;

  // ---------------------------------------------------------------------------
  // Commit
  // ---------------------------------------------------------------------------
  // A channel change is staged, and applied only once clk_div has been held
  // in reset for a whole cycle, so the running accumulator never sees half
  // a setting. A gain or mu change alone is taken on clk_div through reload.
  // The guard keeps a second commit waiting until the first has crossed.
  logic        commit_write;
  logic        commit_wait;
  logic        take;
  logic        valid;
  logic        channel_change;
  logic        apply_wait;
  logic        div_held;
  logic [3:0]  guard;
  logic [4:0]  nint_staged;
  logic [15:0] num_staged;
  logic [15:0] den_staged;
  logic [11:0] gain_staged;
  logic [2:0]  mu_staged;
  logic [2:0]  shift_staged;

  assign commit_write   = write_access && (addr == A_CTRL) && wdata[1];
  assign take           = (commit_write || commit_wait) && !apply_wait && (guard == 4'd0);
  assign valid          = (nint_pending >= 5'd10) && (nint_pending <= 5'd16)
                       && (den_pending != 16'd0) && (num_pending < den_pending);
  assign channel_change = (nint_pending != nint) || (num_pending != frac_num)
                       || (den_pending != frac_den);
  assign hold_request   = apply_wait;

  // ---------------------------------------------------------------------------
  // Trim write
  // ---------------------------------------------------------------------------
  // The value crosses by a four-phase handshake with the servo, so a write
  // made while clk_div is stopped waits for it, and the last one is kept.
  logic       trim_wait;
  logic [6:0] trim_pending;
  logic       trim_take;

  assign trim_take = trim_wait && !trim_request && !trim_done;

  // ---------------------------------------------------------------------------
  // Status flags and live gain
  // ---------------------------------------------------------------------------
  logic        lost_flag;
  logic        alarm_flag;
  logic        refused_flag;
  logic        refuse;
  logic        gain_flag_seen;
  logic [11:0] gain_live;
  logic        trim_flag_seen;
  logic [6:0]  trim_live;
  logic [15:0] status;

  assign refuse = take && !valid;
  assign status = {3'd0, trim_fail, state, vlo, vhi, apply_wait || commit_wait, refused_flag,
                   cal_fail, alarm_flag, lost_flag, lock};
  assign irq    = |(irq_enable & {trim_fail, refused_flag, cal_fail, alarm_flag, lost_flag});

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      run_enable     <= 1'b0;
      retrain        <= 1'b0;
      cal_en         <= 1'b1;
      band_manual    <= 1'b0;
      icp_manual     <= 1'b0;
      trim_manual    <= 1'b0;
      irq_enable     <= '0;
      band_value     <= 4'd8;
      icp_value      <= 2'd1;
      window_code    <= 2'd1;
      nint_pending   <= NINT_RESET;
      num_pending    <= FRAC_NUM_RESET;
      den_pending    <= FRAC_DEN_RESET;
      gain_pending   <= GAIN_RESET;
      mu_pending     <= MU_RESET;
      shift_pending  <= SHIFT_RESET;
      nint           <= NINT_RESET;
      frac_num       <= FRAC_NUM_RESET;
      frac_den       <= FRAC_DEN_RESET;
      gain_init      <= GAIN_RESET;
      mu_init        <= MU_RESET;
      shift_init     <= SHIFT_RESET;
      nint_staged    <= NINT_RESET;
      num_staged     <= FRAC_NUM_RESET;
      den_staged     <= FRAC_DEN_RESET;
      gain_staged    <= GAIN_RESET;
      mu_staged      <= MU_RESET;
      shift_staged   <= SHIFT_RESET;
      commit_wait    <= 1'b0;
      apply_wait     <= 1'b0;
      div_held       <= 1'b1;
      guard          <= '0;
      reload         <= 1'b0;
      lost_flag      <= 1'b0;
      alarm_flag     <= 1'b0;
      refused_flag   <= 1'b0;
      gain_flag_seen <= 1'b0;
      gain_live      <= GAIN_RESET;
      trim_wait      <= 1'b0;
      trim_pending   <= TRIM_RESET;
      trim_request   <= 1'b0;
      trim_value     <= TRIM_RESET;
      trim_flag_seen <= 1'b0;
      trim_live      <= TRIM_RESET;
      rdata          <= '0;
    end else begin

      // plain fields
      if (write_access) begin
        case (addr)
          A_CTRL: begin
            run_enable  <= wdata[0];
            retrain     <= wdata[2];
            cal_en      <= wdata[3];
            band_manual <= wdata[4];
            icp_manual  <= wdata[5];
            trim_manual <= wdata[6];
            irq_enable  <= wdata[12:8];
          end
          A_NINT:     nint_pending <= wdata[4:0];
          A_FRAC_NUM: num_pending  <= wdata;
          A_FRAC_DEN: den_pending  <= wdata;
          A_BAND:     band_value   <= wdata[3:0];
          A_ICP:      icp_value    <= wdata[1:0];
          A_DTC_GAIN: gain_pending <= wdata[11:0];
          A_LMS_MU: begin
            mu_pending    <= wdata[2:0];
            shift_pending <= wdata[6:4];
          end
          A_LOCK_CFG: window_code  <= wdata[1:0];
          default: ;
        endcase
      end

      // commit
      div_held <= !div_run;
      if (guard != 4'd0) guard <= guard - 1'b1;

      if (take) begin
        commit_wait <= 1'b0;
        if (!valid) begin
          nint_pending <= nint;
          num_pending  <= frac_num;
          den_pending  <= frac_den;
          gain_pending  <= gain_init;
          mu_pending    <= mu_init;
          shift_pending <= shift_init;
        end else if (channel_change) begin
          nint_staged <= nint_pending;
          num_staged  <= num_pending;
          den_staged  <= den_pending;
          gain_staged <= gain_pending;
          mu_staged    <= mu_pending;
          shift_staged <= shift_pending;
          apply_wait   <= 1'b1;
        end else begin
          gain_init  <= gain_pending;
          mu_init    <= mu_pending;
          shift_init <= shift_pending;
          reload     <= !reload;
          guard     <= GUARD_CYCLES;
        end
      end else if (commit_write) begin
        commit_wait <= 1'b1;
      end

      if (apply_wait && div_held) begin
        nint       <= nint_staged;
        frac_num   <= num_staged;
        frac_den   <= den_staged;
        gain_init  <= gain_staged;
        mu_init    <= mu_staged;
        shift_init <= shift_staged;
        apply_wait <= 1'b0;
        guard      <= GUARD_CYCLES;
      end

      // trim write, taken once the previous one has been acknowledged
      if (trim_take) begin
        trim_value   <= trim_pending;
        trim_request <= 1'b1;
        trim_wait    <= 1'b0;
      end else if (trim_request && trim_done) begin
        trim_request <= 1'b0;
      end
      if (write_access && addr == A_TRIM) begin
        trim_pending <= wdata[6:0];
        trim_wait    <= 1'b1;
      end

      // sticky flags, cleared by writing 1
      if (write_access && addr == A_STATUS) begin
        if (wdata[1]) lost_flag    <= 1'b0;
        if (wdata[2]) alarm_flag   <= 1'b0;
        if (wdata[4]) refused_flag <= 1'b0;
      end
      if (lock_lost) lost_flag    <= 1'b1;
      if (alarm)     alarm_flag   <= 1'b1;
      if (refuse)    refused_flag <= 1'b1;

      // live gain, taken after its flag has crossed
      gain_flag_seen <= gain_flag;
      if (gain_flag != gain_flag_seen) gain_live <= gain_shown;
      trim_flag_seen <= trim_flag;
      if (trim_flag != trim_flag_seen) trim_live <= trim_shown;

      // read data, registered in the setup phase
      if (sel && !enable && !write) begin
        case (addr)
          A_CTRL:     rdata <= {3'd0, irq_enable, 1'b0, trim_manual, icp_manual, band_manual, cal_en,
                                retrain, 1'b0, run_enable};
          A_NINT:     rdata <= {11'd0, nint_pending};
          A_FRAC_NUM: rdata <= num_pending;
          A_FRAC_DEN: rdata <= den_pending;
          A_BAND:     rdata <= {4'd0, band, 4'd0, band_value};
          A_ICP:      rdata <= {6'd0, icp, 6'd0, icp_value};
          A_DTC_GAIN: rdata <= {4'd0, gain_pending};
          A_LMS_MU:   rdata <= {9'd0, shift_pending, 1'b0, mu_pending};
          A_LOCK_CFG: rdata <= {14'd0, window_code};
          A_STATUS:   rdata <= status;
          A_GAIN:     rdata <= {4'd0, div_held ? gain_init : gain_live};
          A_KVCO:     rdata <= {6'd0, kvco};
          A_TRIM:     rdata <= {9'd0, trim_live};
          default:    rdata <= '0;
        endcase
      end
    end
  end

endmodule
