`timescale 1ns / 1ps

module test_mode (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       trim_en,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic       int1_reset,
    output logic       int2_reset,
    output logic       test_sel,
    output logic       dac_i,
    output logic       dac_q,
    output logic [8:0] count,
    output logic       if_negative,
    output logic       done,
    output logic       timeout,
    output logic [4:0] trim,
    output logic       trim_fail
);

  localparam logic [3:0] RESET_CYCLES = 4'd8;
  localparam logic [3:0] SLIP_DELAY = 4'd4;
  localparam logic [8:0] GUARD_CYCLES = 9'd10;
  localparam logic [8:0] TIMEOUT_CYCLES = 9'd511;
  localparam logic [2:0] COUNTED_FLIPS = 3'd4;

  // trim codes and count windows about 260
  localparam logic [4:0] POWER_UP_CODE = 5'd12;
  localparam logic [4:0] LAST_CODE = 5'd31;
  localparam logic [8:0] STEP_LOW = 9'd254;
  localparam logic [8:0] STEP_HIGH = 9'd266;
  localparam logic [8:0] PASS_LOW = 9'd253;
  localparam logic [8:0] PASS_HIGH = 9'd267;

  typedef enum logic [2:0] {
    NORMAL,
    ENTRY,
    RELEASE,
    MEASURE,
    DECIDE,
    FINISHED,
    EXIT,
    SEARCH
  } state_t;

  state_t state;

  logic [1:0] enable_sync;
  logic test_active;
  assign test_active = enable_sync[1];

  logic [1:0] trim_sync;
  logic trim_requested;
  assign trim_requested = trim_sync[1];

  logic [3:0] phase;
  logic [8:0] elapsed;

  // comparator samples and flips
  // a flip counts only once two samples in a row disagree with the held level, so that a
  // comparator that dithers near a slow zero crossing adds no flip; every flip then lags by
  // one sample, which the count and the midpoints cancel
  logic i_last, q_last;
  logic i_prev, q_prev;
  logic sample_edge, armed;
  logic i_flip, q_flip;
  assign sample_edge = ~elapsed[0];
  assign armed = elapsed > GUARD_CYCLES;
  assign i_flip = sample_edge && armed && (cmp_i != i_last) && (i_prev != i_last);
  assign q_flip = sample_edge && armed && (cmp_q != q_last) && (q_prev != q_last);

  // period count
  logic [2:0] i_flips;
  logic [8:0] start_time;
  logic [8:0] period_count;
  logic counted;

  // low-interval midpoints, in half cycles
  logic [8:0] i_fall, q_fall;
  logic i_fell, q_fell;
  logic [9:0] i_mid, q_mid;
  logic i_mid_valid, q_mid_valid;
  logic signed [11:0] residue;

  // trim sequence
  // the search finds the largest c with (2c + 65) * count <= 520 * (33 + code), which is
  // (33 + code) * 260 / count - 33 rounded with halves up and clamped to the bank
  logic trimming;
  logic [1:0] measurement;
  logic [4:0] candidate;
  logic [16:0] product;
  logic [6:0] code_units;
  logic [16:0] target;
  logic last_measurement, in_step, in_tolerance;
  assign code_units = 7'd33 + {2'b00, trim};
  assign target = {1'b0, code_units, 9'd0} + {7'd0, code_units, 3'd0};
  assign in_step = period_count >= STEP_LOW && period_count <= STEP_HIGH;
  assign in_tolerance = period_count >= PASS_LOW && period_count <= PASS_HIGH;
  assign last_measurement = measurement == 2'd2 || (measurement == 2'd1 && in_step);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= 2'b00;
      trim_sync <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], test_en};
      trim_sync <= {trim_sync[0], trim_en};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= NORMAL;
      phase <= '0;
      elapsed <= '0;
      int1_reset <= 1'b1;
      int2_reset <= 1'b1;
      test_sel <= 1'b0;
      dac_i <= 1'b0;
      dac_q <= 1'b0;
      count <= '0;
      if_negative <= 1'b0;
      done <= 1'b0;
      timeout <= 1'b0;
      i_last <= 1'b0;
      q_last <= 1'b0;
      i_prev <= 1'b0;
      q_prev <= 1'b0;
      i_flips <= '0;
      start_time <= '0;
      period_count <= '0;
      counted <= 1'b0;
      i_fall <= '0;
      q_fall <= '0;
      i_fell <= 1'b0;
      q_fell <= 1'b0;
      i_mid <= '0;
      q_mid <= '0;
      i_mid_valid <= 1'b0;
      q_mid_valid <= 1'b0;
      residue <= '0;
      trimming <= 1'b0;
      measurement <= '0;
      candidate <= '0;
      product <= '0;
      trim <= POWER_UP_CODE;
      trim_fail <= 1'b0;
    end else begin
      if (state != NORMAL) begin
        dac_q <= ~dac_q;
      end

      case (state)
        NORMAL: begin
          int1_reset <= 1'b0;
          int2_reset <= 1'b0;
          test_sel <= 1'b0;
          dac_i <= 1'b0;
          dac_q <= 1'b0;
          if (test_active) begin
            state <= ENTRY;
            phase <= '0;
            int1_reset <= 1'b1;
            int2_reset <= 1'b1;
            test_sel <= 1'b1;
            count <= '0;
            if_negative <= 1'b0;
            done <= 1'b0;
            timeout <= 1'b0;
            trimming <= trim_requested;
            measurement <= '0;
            if (trim_requested) begin
              trim <= POWER_UP_CODE;
              trim_fail <= 1'b0;
            end
          end else if (trim_load) begin
            trim <= trim_in;
            trim_fail <= 1'b0;
          end
        end

        ENTRY: begin
          dac_i <= ~dac_i;
          phase <= phase + 4'd1;
          if (!test_active) begin
            state <= EXIT;
            phase <= '0;
          end else if (phase == RESET_CYCLES - 4'd1) begin
            state <= RELEASE;
            phase <= '0;
            int1_reset <= 1'b0;
          end
        end

        // the slip: dac_i holds for one cycle and is the inverse of dac_q from then on
        RELEASE: begin
          phase <= phase + 4'd1;
          if (!test_active) begin
            state <= EXIT;
            phase <= '0;
            int1_reset <= 1'b1;
            dac_i <= ~dac_i;
          end else if (phase == SLIP_DELAY - 4'd1) begin
            state <= MEASURE;
            elapsed <= '0;
            i_flips <= '0;
            counted <= 1'b0;
            i_fell <= 1'b0;
            q_fell <= 1'b0;
            i_mid_valid <= 1'b0;
            q_mid_valid <= 1'b0;
          end else begin
            dac_i <= ~dac_i;
          end
        end

        MEASURE: begin
          dac_i <= ~dac_i;
          elapsed <= elapsed + 9'd1;
          if (sample_edge) begin
            i_prev <= cmp_i;
            q_prev <= cmp_q;
            if (!armed || i_flip) begin
              i_last <= cmp_i;
            end
            if (!armed || q_flip) begin
              q_last <= cmp_q;
            end
          end

          if (i_flip) begin
            if (i_flips == 3'd0) begin
              start_time <= elapsed;
            end
            if (i_flips == COUNTED_FLIPS && !counted) begin
              period_count <= elapsed - start_time;
              counted <= 1'b1;
            end
            if (i_flips != COUNTED_FLIPS) begin
              i_flips <= i_flips + 3'd1;
            end
            if (!cmp_i) begin
              i_fall <= elapsed;
              i_fell <= 1'b1;
            end else if (i_fell && !i_mid_valid) begin
              i_mid <= {1'b0, i_fall} + {1'b0, elapsed};
              i_mid_valid <= 1'b1;
            end
          end

          if (q_flip) begin
            if (!cmp_q) begin
              q_fall <= elapsed;
              q_fell <= 1'b1;
            end else if (q_fell && !q_mid_valid) begin
              q_mid <= {1'b0, q_fall} + {1'b0, elapsed};
              q_mid_valid <= 1'b1;
            end
          end

          if (!test_active) begin
            state <= EXIT;
            phase <= '0;
            int1_reset <= 1'b1;
          end else if (counted && i_mid_valid && q_mid_valid) begin
            state <= DECIDE;
            residue <= $signed({2'b00, q_mid}) - $signed({2'b00, i_mid});
          end else if (elapsed == TIMEOUT_CYCLES - 9'd1) begin
            state <= FINISHED;
            timeout <= 1'b1;
            if (trimming) begin
              trim <= POWER_UP_CODE;
              trim_fail <= 1'b1;
            end
          end
        end

        // one period is period_count half cycles, so the residue is folded into one period
        DECIDE: begin
          dac_i <= ~dac_i;
          if (!test_active) begin
            state <= EXIT;
            phase <= '0;
            int1_reset <= 1'b1;
          end else if (residue < 0) begin
            residue <= residue + $signed({3'b000, period_count});
          end else if (residue >= $signed({3'b000, period_count})) begin
            residue <= residue - $signed({3'b000, period_count});
          end else begin
            count <= period_count;
            if (measurement == 2'd0) begin
              if_negative <= residue > $signed({4'b0000, period_count[8:1]});
            end
            if (!trimming || last_measurement) begin
              state <= FINISHED;
              done <= 1'b1;
              if (trimming && !in_tolerance) begin
                trim <= POWER_UP_CODE;
                trim_fail <= 1'b1;
              end
            end else begin
              state <= SEARCH;
              candidate <= '0;
              product <= {2'b00, period_count, 6'd0} + {7'd0, period_count, 1'b0} +
                        {8'd0, period_count};
            end
          end
        end

        // integrator1 rings on while the next code is found. Both integrators are then reset under
        // the new code as at entry, with dac_i realigned to dac_q.
        SEARCH: begin
          dac_i <= ~dac_i;
          if (!test_active) begin
            state <= EXIT;
            phase <= '0;
            int1_reset <= 1'b1;
          end else if (candidate == LAST_CODE || product > target) begin
            state <= ENTRY;
            phase <= '0;
            int1_reset <= 1'b1;
            dac_i <= ~dac_q;
            trim <= candidate;
            measurement <= measurement + 2'd1;
          end else begin
            candidate <= candidate + 5'd1;
            product <= product + {7'd0, period_count, 1'b0};
          end
        end

        FINISHED: begin
          dac_i <= ~dac_i;
          if (!test_active) begin
            state <= EXIT;
            phase <= '0;
            int1_reset <= 1'b1;
          end
        end

        EXIT: begin
          dac_i <= ~dac_i;
          phase <= phase + 4'd1;
          if (phase == RESET_CYCLES - 4'd1) begin
            state <= NORMAL;
            int1_reset <= 1'b0;
            int2_reset <= 1'b0;
            test_sel <= 1'b0;
            dac_i <= 1'b0;
            dac_q <= 1'b0;
          end
        end

        default: state <= NORMAL;
      endcase
    end
  end

endmodule
