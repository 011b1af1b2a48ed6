// =============================================================================
// sequencer.sv : start-up, band search, pump code and lock states
// =============================================================================
`timescale 1ns / 1ps

module sequencer (
  input  logic       clk_ref,
  input  logic       rst_n,

  input  logic       run_enable,
  input  logic       retrain,
  input  logic       calibrate,
  input  logic       band_manual,
  input  logic       icp_manual,
  input  logic       trim_manual,
  input  logic [3:0] band_value,
  input  logic [1:0] icp_value,
  input  logic       hold_request,
  input  logic [9:0] count,
  input  logic       locked,
  input  logic       miss,
  input  logic       alarm,

  output logic [3:0] state,
  output logic [3:0] band,
  output logic [1:0] icp,
  output logic [9:0] kvco,
  output logic       bias_en_n,
  output logic       fast,
  output logic       start,
  output logic       preset,
  output logic       preset_hi,
  output logic       cp_en,
  output logic       div_run,
  output logic       lms_run,
  output logic       servo_run,
  output logic       detect_run,
  output logic       monitor_run,
  output logic       lock,
  output logic       lock_lost
);

  // ---------------------------------------------------------------------------
  // States and their lengths in reference cycles
  // ---------------------------------------------------------------------------
  localparam logic [3:0] S_OFF       = 4'd0;
  localparam logic [3:0] S_BIAS      = 4'd1;
  localparam logic [3:0] S_PRESET    = 4'd2;
  localparam logic [3:0] S_RING      = 4'd3;
  localparam logic [3:0] S_SEARCH    = 4'd4;
  localparam logic [3:0] S_PUMP      = 4'd5;
  localparam logic [3:0] S_ACQUIRE   = 4'd6;
  localparam logic [3:0] S_CALIBRATE = 4'd7;
  localparam logic [3:0] S_LOCKED    = 4'd8;

  localparam logic [14:0] BIAS_CYCLES    = 15'd2500;
  localparam logic [14:0] PRESET_CYCLES  = 15'd512;
  localparam logic [14:0] RING_CYCLES    = 15'd16;
  localparam logic [14:0] BAND_CYCLES    = 15'd8;
  localparam logic [14:0] COUNT_CYCLES   = 15'd256;
  localparam logic [14:0] ACQUIRE_CYCLES = 15'd16384;
  localparam logic [14:0] CAL_CYCLES     = 15'd8192;

  // Calibration starts with the offset servo alone, long enough for 64
  // steps at S = 6 with a sign that never changes (half the trim's range),
  // so that LMS starts with the arbiter's threshold inside the error spread.
  localparam logic [14:0] OFFSET_CYCLES  = 15'd4096;

  localparam logic [9:0]  TARGET = 10'd256;

  // ---------------------------------------------------------------------------
  // Measurement slot: settle, then count divider cycles for COUNT_CYCLES
  // ---------------------------------------------------------------------------
  logic [14:0] timer;
  logic [2:0]  step;
  logic [14:0] settle;
  logic        slot_open;
  logic        slot_done;
  logic [9:0]  count_start;
  logic [9:0]  result;

  assign settle    = (state == S_PUMP) ? PRESET_CYCLES : BAND_CYCLES;
  assign slot_open = (timer == settle);
  assign slot_done = (timer == settle + COUNT_CYCLES);
  assign result    = count - count_start;

  // ---------------------------------------------------------------------------
  // Band search
  // ---------------------------------------------------------------------------
  logic [3:0]  band_acc;
  logic [3:0]  band_found;
  logic [3:0]  last_band;
  logic [9:0]  last_count;
  logic [3:0]  trial;
  logic [3:0]  neighbour;
  logic        fast_side;
  logic [3:0]  fast_band;
  logic [3:0]  slow_band;
  logic [9:0]  fast_count;
  logic [9:0]  slow_count;
  logic [9:0]  fast_distance;
  logic [9:0]  slow_distance;
  logic [3:0]  nearer;

  assign trial     = band_acc | (4'b1000 >> step[1:0]);
  assign fast_side = (last_count > TARGET);
  assign neighbour = fast_side ? last_band + 4'd1 : last_band - 4'd1;

  assign fast_band     = fast_side ? last_band : neighbour;
  assign slow_band     = fast_side ? neighbour : last_band;
  assign fast_count    = fast_side ? last_count : result;
  assign slow_count    = fast_side ? result : last_count;
  assign fast_distance = (fast_count > TARGET) ? fast_count - TARGET : TARGET - fast_count;
  assign slow_distance = (slow_count > TARGET) ? slow_count - TARGET : TARGET - slow_count;
  assign nearer        = (slow_distance < fast_distance) ? slow_band : fast_band;

  // ---------------------------------------------------------------------------
  // Pump code from the two ladder taps
  // ---------------------------------------------------------------------------
  logic [9:0] count_high;
  logic [1:0] icp_found;
  logic [1:0] icp_rule;

  pump_rule u_pump_rule (
    .count_low  (result),
    .count_high (count_high),
    .icp        (icp_rule)
  );

  // ---------------------------------------------------------------------------
  // State machine
  // ---------------------------------------------------------------------------
  logic in_lock;
  logic lost;

  assign in_lock = (state == S_CALIBRATE) || (state == S_LOCKED);
  assign lost    = in_lock && (miss || alarm);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_OFF;
      timer       <= '0;
      step        <= '0;
      band_acc    <= '0;
      band_found  <= 4'd8;
      last_band   <= '0;
      last_count  <= '0;
      count_start <= '0;
      count_high  <= '0;
      icp_found   <= 2'd1;
      kvco        <= '0;
      detect_run  <= 1'b0;
      lock_lost   <= 1'b0;
    end else begin
      lock_lost <= 1'b0;

      if (!run_enable) begin
        state      <= S_OFF;
        timer      <= '0;
        detect_run <= 1'b0;
      end else if (hold_request && state != S_OFF && state != S_BIAS) begin
        state      <= S_PRESET;
        timer      <= '0;
        detect_run <= 1'b0;
      end else if (lost) begin
        lock_lost  <= 1'b1;
        state      <= retrain ? S_PRESET : S_ACQUIRE;
        timer      <= '0;
        detect_run <= 1'b0;
      end else begin
        case (state)
          S_OFF: begin
            state <= S_BIAS;
            timer <= '0;
          end

          S_BIAS, S_PRESET: begin
            if (timer == ((state == S_BIAS) ? BIAS_CYCLES : PRESET_CYCLES) - 15'd1) begin
              state <= (state == S_BIAS) ? S_PRESET : S_RING;
              timer <= '0;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          S_RING: begin
            if (timer == RING_CYCLES - 15'd1) begin
              timer    <= '0;
              step     <= '0;
              band_acc <= '0;
              if (band_manual) band_found <= band_value;
              if (icp_manual)  icp_found  <= icp_value;
              if (!band_manual)     state <= S_SEARCH;
              else if (!icp_manual) state <= S_PUMP;
              else                  state <= S_ACQUIRE;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // four trials from the top bit, then the neighbour across the target
          S_SEARCH: begin
            if (slot_open) count_start <= count;
            if (slot_done) begin
              timer <= '0;
              if (step != 3'd4) begin
                if (result > TARGET) band_acc <= trial;
                step <= step + 1'b1;
                if (step == 3'd3) begin
                  last_band  <= trial;
                  last_count <= result;
                  if (result > TARGET && trial == 4'd15) begin
                    band_found <= 4'd15;
                    step       <= '0;
                    state      <= icp_manual ? S_ACQUIRE : S_PUMP;
                  end
                end
              end else begin
                band_found <= nearer;
                step       <= '0;
                state      <= icp_manual ? S_ACQUIRE : S_PUMP;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // upper tap first, so that acquisition starts from the lower one
          S_PUMP: begin
            if (slot_open) count_start <= count;
            if (slot_done) begin
              timer <= '0;
              if (step == 3'd0) begin
                count_high <= result;
                step       <= 3'd1;
              end else begin
                kvco      <= count_high - result;
                icp_found <= icp_rule;
                step      <= '0;
                state     <= S_ACQUIRE;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // the detector is cleared for one cycle on every entry
          S_ACQUIRE: begin
            if (!detect_run) begin
              detect_run <= 1'b1;
            end else if (locked) begin
              state <= calibrate ? S_CALIBRATE : S_LOCKED;
              timer <= '0;
            end else if (timer == ACQUIRE_CYCLES - 15'd1) begin
              if (retrain) begin
                state      <= S_PRESET;
                timer      <= '0;
                detect_run <= 1'b0;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          S_CALIBRATE: begin
            if (timer == OFFSET_CYCLES + CAL_CYCLES - 15'd1) begin
              state <= S_LOCKED;
              timer <= '0;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          S_LOCKED: ;

          default: begin
            state <= S_OFF;
            timer <= '0;
          end
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs, registered so that the analog side sees no decoding glitch
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      band        <= 4'd8;
      icp         <= 2'd1;
      bias_en_n   <= 1'b1;
      fast        <= 1'b0;
      start       <= 1'b1;
      preset      <= 1'b1;
      preset_hi   <= 1'b0;
      cp_en       <= 1'b0;
      div_run     <= 1'b0;
      lms_run     <= 1'b0;
      servo_run   <= 1'b0;
      monitor_run <= 1'b0;
      lock        <= 1'b0;
    end else begin
      band        <= (state == S_SEARCH) ? ((step == 3'd4) ? neighbour : trial) : band_found;
      icp         <= icp_found;
      bias_en_n   <= (state == S_OFF);
      fast        <= (state == S_BIAS);
      start       <= (state == S_OFF) || (state == S_BIAS) || (state == S_PRESET);
      preset      <= (state <= S_PUMP);
      preset_hi   <= (state == S_PUMP) && (step == 3'd0);
      cp_en       <= (state >= S_ACQUIRE) && (state <= S_LOCKED);
      div_run     <= (state >= S_RING) && (state <= S_LOCKED);
      lms_run     <= calibrate && (state == S_LOCKED || (state == S_CALIBRATE && timer >= OFFSET_CYCLES));
      servo_run   <= in_lock && !trim_manual;
      monitor_run <= in_lock;
      lock        <= (state == S_LOCKED);
    end
  end

endmodule
