// holdpll control logic

// TRACK_WAIT_CYCLES is three of the rail reference's 120 us time constants at 100 MHz. Benches may scale it.
module holdpll_ctrl #(
    parameter int TRACK_WAIT_CYCLES = 36000
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       slip,
    input  logic       hold,
    input  logic       above,
    input  logic       below,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    output logic       bias_en,
    output logic       vco_en,
    output logic       cp_en,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic       pre,
    output logic [2:0] pre_sel,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic       ratio,
    output logic       lock,
    output logic       cal_fail,
    output logic [7:0] trim,
    output logic       trim_fast
);

  // Shared with the loop model
  localparam int BIAS_CYCLES = 256;
  localparam int SEARCH_CYCLES = 256;
  localparam int GAIN_CYCLES = 1024;
  localparam int GAIN_SHIFT_COUNTS = 4;
  localparam int GAIN_SETTLE_CYCLES = 300;
  localparam int CAL_TOLERANCE_COUNTS = 20;  // half the widest band step plus a count, so 21 off fails
  localparam int FAST_PULL_COUNTS = 12;  // slow and cold the window lowers a band by only 12.6 counts
  localparam int LOCK_CYCLES = 16;
  localparam int ACQUIRE_CYCLES = 512;
  localparam int SLIP_CYCLES = 4;
  localparam int STOP_TIMEOUT_CYCLES = 64;
  localparam int WATCH_FAST_EDGES = 10;  // in lock, trips 10 to 14 feedback edges after the last reference edge
  localparam int WATCH_LONG_EDGES = 32;  // feedback up to 6 times the reference stays under it past one missed edge
  localparam int TRIM_BITS = 8;
  localparam int TRIM_SEARCH_CODE = 128;
  localparam int TRIM_SETTLE_CYCLES = 64;  // the rail with its reference's low-pass bypassed, under 1024 for the timer
  localparam int FINE_TOLERANCE_COUNTS = 2;
  localparam int TRACK_BITS = $clog2(TRACK_WAIT_CYCLES + 1);
  localparam logic [2:0] PRE_SEL_MID = 3'b000;
  localparam logic [2:0] PRE_SEL_LOW = 3'b001;
  localparam logic [2:0] PRE_SEL_HIGH = 3'b010;
  localparam logic [2:0] PRE_SEL_BOTTOM = 3'b011;
  localparam logic [2:0] PRE_SEL_TOP = 3'b100;
  localparam int THRESHOLD_COUNT = 15;
  localparam logic [12*THRESHOLD_COUNT-1:0] GAIN_THRESHOLDS = {
      12'd130, 12'd119, 12'd109, 12'd101, 12'd93, 12'd85, 12'd78, 12'd72,
      12'd67, 12'd61, 12'd56, 12'd52, 12'd48, 12'd44, 12'd40
  };

  // Register addresses
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND = 4'h2;
  localparam logic [3:0] ADDR_ICP = 4'h3;
  localparam logic [3:0] ADDR_SEARCH_COUNT_LOW = 4'h4;
  localparam logic [3:0] ADDR_SEARCH_COUNT_HIGH = 4'h5;
  localparam logic [3:0] ADDR_GAIN_LOW_LOW = 4'h6;
  localparam logic [3:0] ADDR_GAIN_LOW_HIGH = 4'h7;
  localparam logic [3:0] ADDR_GAIN_HIGH_LOW = 4'h8;
  localparam logic [3:0] ADDR_GAIN_HIGH_HIGH = 4'h9;
  localparam logic [3:0] ADDR_TRIM = 4'hA;
  localparam logic [3:0] ADDR_FINE_COUNT_LOW = 4'hB;
  localparam logic [3:0] ADDR_FINE_COUNT_HIGH = 4'hC;

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    BIAS    = 3'd1,
    SEARCH  = 3'd2,
    GAIN    = 3'd3,
    ACQUIRE = 3'd4,
    LOCKED  = 3'd5,
    STANDBY = 3'd6,
    FAULT   = 3'd7
  } state_t;

  typedef enum logic [3:0] {
    STEP_SETTLE      = 4'd0,
    STEP_TRIAL       = 4'd1,
    STEP_OWN         = 4'd2,
    STEP_NEIGHBOUR   = 4'd3,
    STEP_COUNT       = 4'd4,
    STEP_RESET       = 4'd5,
    STEP_RUN         = 4'd6,
    STEP_EXIT        = 4'd7,
    STEP_TRIM_SETTLE = 4'd8,
    STEP_TRIM_COUNT  = 4'd9
  } step_t;

  // Fine search rounds: a trial of each trim bit MSB first, then the kept code and the code above it
  localparam logic [3:0] ROUND_OWN = 4'(TRIM_BITS);
  localparam logic [3:0] ROUND_ABOVE = 4'(TRIM_BITS + 1);

  typedef enum logic [1:0] {
    TAP_LOWER = 2'd0,
    TAP_UPPER = 2'd1,
    TAP_MID   = 2'd2
  } tap_t;

  // GAIN tap pair, read back in ICP bits 5:4
  typedef enum logic [1:0] {
    PAIR_LOW_HIGH   = 2'd0,
    PAIR_BOTTOM_MID = 2'd1,
    PAIR_MID_TOP    = 2'd2
  } pair_t;

  typedef enum logic [1:0] {
    COUNT_IDLE = 2'd0,
    COUNT_RUN  = 2'd1,
    COUNT_STOP = 2'd2,
    COUNT_DONE = 2'd3
  } count_phase_t;

  // Reset release on the reference
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // Registers
  logic       enable;
  logic       standby_request;
  logic       ratio_eight;
  logic       auto_search;
  logic       manual;
  logic [3:0] manual_band;
  logic       restart_request;
  logic       apb_write;

  assign apb_write = psel && penable && pwrite;
  assign pready = 1'b1;

  logic unused_pwdata;
  assign unused_pwdata = &{1'b0, pwdata[7:5]};

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      enable <= 1'b0;
      standby_request <= 1'b0;
      ratio_eight <= 1'b1;
      auto_search <= 1'b0;
      manual <= 1'b0;
      manual_band <= 4'd0;
      restart_request <= 1'b0;
    end else begin
      restart_request <= 1'b0;
      if (apb_write && paddr == ADDR_CONTROL) begin
        enable <= pwdata[0];
        standby_request <= pwdata[1];
        ratio_eight <= pwdata[2];
        auto_search <= pwdata[3];
        manual <= pwdata[4];
        restart_request <= pwdata[2] != ratio_eight;
      end
      if (apb_write && paddr == ADDR_BAND) begin
        manual_band <= pwdata[3:0];
        restart_request <= 1'b1;
      end
    end
  end

  // Slip sampled on the falling reference edge
  // The PFD moves slip up to 1.4 ns after the rising edge, so the falling edge samples a settled level.
  logic slip_fall;
  logic slip_seen;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) slip_fall <= 1'b0;
    else slip_fall <= slip;
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) slip_seen <= 1'b0;
    else slip_seen <= slip_fall;
  end

  // Hold from the PFD's fast path and the watchdog's loss, synchronised to the reference
  logic hold_meta;
  logic hold_seen;
  logic ref_gone;
  logic gone_meta;
  logic gone_seen;
  logic gone_taken;
  logic loss;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      hold_meta <= 1'b0;
      hold_seen <= 1'b0;
      gone_meta <= 1'b0;
      gone_seen <= 1'b0;
      gone_taken <= 1'b0;
    end else begin
      hold_meta <= hold;
      hold_seen <= hold_meta;
      gone_meta <= ref_gone;
      gone_seen <= gone_meta;
      gone_taken <= gone_seen;
    end
  end

  // Act once on each loss
  assign loss = gone_seen && !gone_taken;

  // Window comparator, latched on the falling reference edge and held through the rising edge
  logic above_seen;
  logic below_seen;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      above_seen <= 1'b0;
      below_seen <= 1'b0;
    end else begin
      above_seen <= above;
      below_seen <= below;
    end
  end

  // Tracking wait in LOCKED
  // Count the samples outside the window on one side, and ask for a trim step once TRACK_WAIT_CYCLES of them have
  // come in a row. A sample inside the window or with both flags, and any state but LOCKED, clear the count, and
  // a sample on the other side starts it again at one.
  state_t                state;
  logic                  track_above;
  logic [TRACK_BITS-1:0] track_count;
  logic                  track_up;
  logic                  track_down;
  logic                  track_outside;

  assign track_outside = state == LOCKED && above_seen != below_seen;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      track_above <= 1'b0;
      track_count <= '0;
      track_up <= 1'b0;
      track_down <= 1'b0;
    end else begin
      track_up <= 1'b0;
      track_down <= 1'b0;
      track_above <= above_seen;
      if (!track_outside) begin
        track_count <= '0;
      end else if (track_count != '0 && above_seen != track_above) begin
        track_count <= TRACK_BITS'(1);
      end else if (track_count == TRACK_BITS'(TRACK_WAIT_CYCLES - 1)) begin
        track_count <= '0;
        track_up <= above_seen;
        track_down <= below_seen;
      end else begin
        track_count <= track_count + TRACK_BITS'(1);
      end
    end
  end

  // Feedback counter
  // Step the low nibble on every edge and the top byte on a carry registered one edge earlier, which
  // keeps the all-ones test and the low nibble's carry out of the top byte's path at the feedback rate.
  logic        count_run;
  logic        run_meta;
  logic        run_fb;
  logic [11:0] fb_count;
  logic        fb_carry;
  logic        fb_top;
  logic        fb_step;

  // Stop at all ones: fb_carry is the low nibble at 15, fb_top the top byte's ones one edge late
  assign fb_step = run_fb && !(fb_top && fb_carry);

  always_ff @(posedge fb or negedge reset_n) begin
    if (!reset_n) begin
      run_meta <= 1'b0;
      run_fb <= 1'b0;
      fb_count <= '0;
      fb_carry <= 1'b0;
      fb_top <= 1'b0;
    end else begin
      run_meta <= count_run;
      run_fb <= run_meta;
      fb_top <= &fb_count[11:4];
      if (run_meta && !run_fb) begin
        fb_count <= '0;
        fb_carry <= 1'b0;
      end else if (fb_step) begin
        fb_count[3:0] <= fb_count[3:0] + 4'd1;
        fb_carry <= fb_count[3:0] == 4'he;
        if (fb_carry) fb_count[11:4] <= fb_count[11:4] + 8'd1;
      end
    end
  end

  // Distance of a count from the search target
  function automatic logic [11:0] target_distance(input logic [11:0] value);
    if (value >= 12'(SEARCH_CYCLES)) return value - 12'(SEARCH_CYCLES);
    else return 12'(SEARCH_CYCLES) - value;
  endfunction

  // Count window and handshake
  logic         count_start;
  logic         count_long;
  logic         count_done;
  logic [11:0]  count_value;
  logic [11:0]  count_distance;
  logic         ack_meta;
  logic         count_ack;
  logic         count_seen;
  logic [10:0]  count_timer;
  count_phase_t count_phase;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      ack_meta <= 1'b0;
      count_ack <= 1'b0;
    end else begin
      ack_meta <= run_fb;
      count_ack <= ack_meta;
    end
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      count_phase <= COUNT_IDLE;
      count_run <= 1'b0;
      count_seen <= 1'b0;
      count_timer <= '0;
      count_done <= 1'b0;
      count_value <= '0;
      count_distance <= '0;
    end else begin
      count_done <= 1'b0;
      case (count_phase)
        COUNT_IDLE: begin
          if (count_start) begin
            count_phase <= COUNT_RUN;
            count_run <= 1'b1;
            count_seen <= 1'b0;
            count_timer <= count_long ? 11'(GAIN_CYCLES - 1) : 11'(SEARCH_CYCLES - 1);
          end
        end

        COUNT_RUN: begin
          if (count_ack) count_seen <= 1'b1;
          if (count_timer == '0) begin
            count_phase <= COUNT_STOP;
            count_run <= 1'b0;
            count_timer <= 11'(STOP_TIMEOUT_CYCLES);
          end else begin
            count_timer <= count_timer - 11'd1;
          end
        end

        // A count whose feedback never answered, or never stopped, reads zero
        COUNT_STOP: begin
          if (!count_seen || count_timer == '0) begin
            count_phase <= COUNT_DONE;
            count_value <= '0;
          end else if (!count_ack) begin
            count_phase <= COUNT_DONE;
            count_value <= fb_count;
          end else begin
            count_timer <= count_timer - 11'd1;
          end
        end

        // Distance from the target a cycle before done, which keeps its subtraction out of the sequencer's paths
        COUNT_DONE: begin
          count_phase <= COUNT_IDLE;
          count_done <= 1'b1;
          count_distance <= target_distance(count_value);
        end

      endcase
    end
  end

  // Gain code from the count difference
  function automatic logic [3:0] gain_code(input logic [11:0] low_count, input logic [11:0] high_count);
    logic signed [12:0] difference;
    logic [3:0] code;
    difference = $signed({1'b0, high_count}) - $signed({1'b0, low_count});
    code = 4'd0;
    if (difference <= 0) begin
      code = 4'd15;
    end else begin
      for (int i = 0; i < THRESHOLD_COUNT; i++) begin
        if (difference < $signed({1'b0, GAIN_THRESHOLDS[12*(THRESHOLD_COUNT-1-i) +: 12]})) code = code + 4'd1;
      end
    end
    return code;
  endfunction

  // Tap pair around the lock point, from the kept count at vmid
  // A fast band locks below vmid, so it counts one tap lower, and a slow band one tap higher.
  function automatic pair_t gain_pair_of(input logic [11:0] value);
    if (value > 12'(SEARCH_CYCLES + GAIN_SHIFT_COUNTS)) return PAIR_BOTTOM_MID;
    else if (value < 12'(SEARCH_CYCLES - GAIN_SHIFT_COUNTS)) return PAIR_MID_TOP;
    else return PAIR_LOW_HIGH;
  endfunction

  // Preset code of a GAIN tap
  function automatic logic [2:0] tap_select(input pair_t pair, input tap_t which);
    if (which == TAP_LOWER) begin
      case (pair)
        PAIR_BOTTOM_MID: return PRE_SEL_BOTTOM;
        PAIR_MID_TOP: return PRE_SEL_MID;
        default: return PRE_SEL_LOW;
      endcase
    end else if (which == TAP_UPPER) begin
      case (pair)
        PAIR_BOTTOM_MID: return PRE_SEL_MID;
        PAIR_MID_TOP: return PRE_SEL_TOP;
        default: return PRE_SEL_HIGH;
      endcase
    end
    return PRE_SEL_MID;
  endfunction

  // Sequencer state
  state_t      state_next;
  step_t       step, step_next;
  tap_t        tap, tap_next;
  pair_t       gain_pair, gain_pair_next;
  logic [9:0]  timer, timer_next;
  logic [1:0]  bit_index, bit_index_next;
  logic [3:0]  band_next;
  logic [3:0]  icp_next;
  logic [3:0]  kept, kept_next;
  logic [11:0] kept_count, kept_count_next;
  logic [11:0] kept_distance, kept_distance_next;
  logic [11:0] search_count, search_count_next;
  logic [11:0] gain_low, gain_low_next;
  logic [11:0] gain_high, gain_high_next;
  logic [4:0]  lock_run, lock_run_next;
  logic [2:0]  slip_run, slip_run_next;
  logic        retried, retried_next;
  logic        cal_fail_next;
  logic        restart_pending, restart_pending_next;
  logic [7:0]  trim_next;
  logic [3:0]  trim_round, trim_round_next;
  logic [11:0] fine_count, fine_count_next;
  logic [11:0] fine_distance, fine_distance_next;
  logic        fine_limit;
  logic        track_limit_next;
  logic [3:0]  neighbour;
  logic        neighbour_nearer;
  logic        neighbour_faster;
  logic        faster_over;
  logic        slower_within;
  logic        slower_pulled;
  logic        neighbour_kept;
  logic        trial_kept;
  logic        count_fail;
  logic        kept_fail;
  logic        search_fail;

  // The distances from the target are registered beside their counts, and each decision below picks between
  // results worked out in parallel, which keeps the paths into the state and the outputs short.

  // Keep a trial bit while the band is not too fast
  assign trial_kept = count_value <= 12'(SEARCH_CYCLES);

  assign neighbour = (kept == 4'd15) ? 4'd14 : kept + 4'd1;
  assign neighbour_nearer = (count_distance < kept_distance) || (count_distance == kept_distance && neighbour < kept);

  // Keep the slower band when the faster one is too fast for the window to pull down
  // The slower band is chosen by count, since band 15 is compared with band 14 below it.
  assign neighbour_faster = count_value > kept_count;
  assign faster_over = neighbour_faster ? count_value > 12'(SEARCH_CYCLES + FAST_PULL_COUNTS)
                                        : kept_count > 12'(SEARCH_CYCLES + FAST_PULL_COUNTS);
  assign slower_within = neighbour_faster ? kept_distance <= 12'(CAL_TOLERANCE_COUNTS)
                                          : count_distance <= 12'(CAL_TOLERANCE_COUNTS);
  assign slower_pulled = count_value != kept_count && faster_over && slower_within;
  assign neighbour_kept = slower_pulled ? !neighbour_faster : neighbour_nearer;

  // A kept count of zero or beyond the tolerance fails the calibration
  assign count_fail = count_value == '0 || count_distance > 12'(CAL_TOLERANCE_COUNTS);
  assign kept_fail = kept_count == '0 || kept_distance > 12'(CAL_TOLERANCE_COUNTS);
  assign search_fail = neighbour_kept ? count_fail : kept_fail;

  // Fine search: the trial's bit, and the code above against the kept code, the lower on a tie
  logic [7:0] trim_bit;
  logic [7:0] trim_kept;
  logic       above_nearer;
  logic       fine_from_count;

  assign trim_bit = 8'h80 >> trim_round[2:0];
  assign trim_kept = trial_kept ? trim : trim & ~trim_bit;
  assign above_nearer = count_distance < fine_distance;
  assign fine_from_count = trim_round == ROUND_OWN || above_nearer;

  always_comb begin
    state_next = state;
    step_next = step;
    tap_next = tap;
    gain_pair_next = gain_pair;
    timer_next = (timer == '0) ? timer : timer - 10'd1;
    bit_index_next = bit_index;
    band_next = band;
    icp_next = icp;
    kept_next = kept;
    kept_count_next = kept_count;
    kept_distance_next = kept_distance;
    search_count_next = search_count;
    gain_low_next = gain_low;
    gain_high_next = gain_high;
    lock_run_next = lock_run;
    slip_run_next = slip_run;
    retried_next = retried;
    cal_fail_next = cal_fail;
    restart_pending_next = restart_pending || restart_request;
    trim_next = trim;
    trim_round_next = trim_round;
    fine_count_next = fine_count;
    fine_distance_next = fine_distance;
    fine_limit = 1'b0;
    track_limit_next = 1'b0;
    count_start = 1'b0;
    count_long = 1'b0;

    case (state)
      OFF: begin
        restart_pending_next = 1'b0;
        if (enable) begin
          state_next = BIAS;
          timer_next = 10'(BIAS_CYCLES - 1);
          cal_fail_next = 1'b0;
          retried_next = 1'b0;
        end
      end

      BIAS: begin
        restart_pending_next = 1'b0;
        if (timer == '0) begin
          state_next = SEARCH;
          step_next = STEP_SETTLE;
          timer_next = 10'(GAIN_SETTLE_CYCLES - 1);
        end
      end

      // Binary search of the band MSB first, then the kept band against its neighbour, then the fine search
      SEARCH: begin
        case (step)
          STEP_SETTLE: begin
            band_next = manual ? manual_band : 4'b1000;
            kept_next = 4'd0;
            bit_index_next = 2'd3;
            if (timer == '0) begin
              count_start = 1'b1;
              if (manual) step_next = STEP_OWN;
              else step_next = STEP_TRIAL;
            end
          end

          STEP_TRIAL: begin
            if (count_done) begin
              count_start = 1'b1;
              kept_next = trial_kept ? band : band & ~(4'd1 << bit_index);
              if (bit_index == 2'd0) begin
                band_next = kept_next;
                step_next = STEP_OWN;
              end else begin
                bit_index_next = bit_index - 2'd1;
                band_next = kept_next | (4'd1 << (bit_index - 2'd1));
              end
            end
          end

          STEP_OWN: begin
            if (count_done) begin
              kept_next = band;
              kept_count_next = count_value;
              kept_distance_next = count_distance;
              if (manual) begin
                search_count_next = count_value;
                if (count_fail) begin
                  cal_fail_next = 1'b1;
                  state_next = FAULT;
                end else begin
                  // The first trial is code 0 with its MSB, the search code itself
                  step_next = STEP_TRIM_SETTLE;
                  trim_round_next = '0;
                  trim_next = 8'h80;
                  timer_next = 10'(TRIM_SETTLE_CYCLES - 1);
                end
              end else begin
                band_next = (band == 4'd15) ? 4'd14 : band + 4'd1;
                count_start = 1'b1;
                step_next = STEP_NEIGHBOUR;
              end
            end
          end

          STEP_NEIGHBOUR: begin
            if (count_done) begin
              if (neighbour_kept) begin
                kept_next = neighbour;
                kept_count_next = count_value;
                kept_distance_next = count_distance;
              end
              band_next = kept_next;
              search_count_next = kept_count_next;
              if (search_fail) begin
                cal_fail_next = 1'b1;
                state_next = FAULT;
              end else begin
                step_next = STEP_TRIM_SETTLE;
                trim_round_next = '0;
                trim_next = 8'h80;
                timer_next = 10'(TRIM_SETTLE_CYCLES - 1);
              end
            end
          end

          // Each trim code settles with the reference's low-pass bypassed before its count
          STEP_TRIM_SETTLE: begin
            if (timer == '0) begin
              count_start = 1'b1;
              step_next = STEP_TRIM_COUNT;
            end
          end

          STEP_TRIM_COUNT: begin
            if (count_done) begin
              step_next = STEP_TRIM_SETTLE;
              timer_next = 10'(TRIM_SETTLE_CYCLES - 1);
              trim_round_next = trim_round + 4'd1;
              if (trim_round < ROUND_OWN) begin
                trim_next = (trim_round == ROUND_OWN - 4'd1) ? trim_kept : trim_kept | (trim_bit >> 1);
              end else if (fine_from_count) begin
                fine_count_next = count_value;
                fine_distance_next = count_distance;
                if (trim_round == ROUND_OWN && trim != 8'hFF) trim_next = trim + 8'd1;
              end else begin
                trim_next = trim - 8'd1;
              end

              // Done after the code above, or after the kept code when it is the top code
              if (trim_round == ROUND_ABOVE || (trim_round == ROUND_OWN && trim == 8'hFF)) begin
                fine_limit = fine_from_count ? count_distance > 12'(FINE_TOLERANCE_COUNTS)
                                             : fine_distance > 12'(FINE_TOLERANCE_COUNTS);
                state_next = GAIN;
                step_next = STEP_SETTLE;
                tap_next = TAP_LOWER;
                if (fine_from_count) gain_pair_next = gain_pair_of(count_value);
                else gain_pair_next = gain_pair_of(fine_count);
                timer_next = 10'(GAIN_SETTLE_CYCLES - 1);
              end
            end
          end

          default: step_next = STEP_SETTLE;
        endcase
      end

      // Counts at the low and high taps, then back to vmid
      GAIN: begin
        case (step)
          STEP_SETTLE: begin
            if (timer == '0) begin
              if (tap == TAP_MID) begin
                state_next = ACQUIRE;
                step_next = STEP_RESET;
              end else begin
                count_start = 1'b1;
                count_long = 1'b1;
                step_next = STEP_COUNT;
              end
            end
          end

          STEP_COUNT: begin
            count_long = 1'b1;
            if (count_done) begin
              step_next = STEP_SETTLE;
              timer_next = 10'(GAIN_SETTLE_CYCLES - 1);
              if (tap == TAP_LOWER) begin
                gain_low_next = count_value;
                tap_next = TAP_UPPER;
              end else begin
                gain_high_next = count_value;
                icp_next = gain_code(gain_low, count_value);
                tap_next = TAP_MID;
              end
            end
          end

          default: step_next = STEP_SETTLE;
        endcase
      end

      // Divider realigned to a reference edge, then the lock count
      ACQUIRE: begin
        case (step)
          STEP_RESET: begin
            step_next = STEP_RUN;
            timer_next = 10'(ACQUIRE_CYCLES - 1);
            lock_run_next = '0;
          end

          STEP_RUN: begin
            if (timer < 10'(ACQUIRE_CYCLES - 2)) begin
              lock_run_next = slip_seen ? 5'd0 : lock_run + 5'd1;
            end
            if (lock_run_next == 5'(LOCK_CYCLES)) begin
              state_next = LOCKED;
              slip_run_next = '0;
              retried_next = 1'b0;
            end else if (timer == '0) begin
              if (retried) begin
                state_next = FAULT;
              end else begin
                retried_next = 1'b1;
                state_next = SEARCH;
                step_next = STEP_SETTLE;
                timer_next = 10'(GAIN_SETTLE_CYCLES - 1);
              end
            end
          end

          default: step_next = STEP_RESET;
        endcase
      end

      // The PFD's hold stops the pump and the PFD until lock falls, so realign and count again
      LOCKED: begin
        slip_run_next = slip_seen ? slip_run + 3'd1 : 3'd0;
        if (hold_seen) begin
          state_next = ACQUIRE;
          step_next = STEP_RESET;
        end else if (slip_run_next == 3'(SLIP_CYCLES)) begin
          if (auto_search) begin
            state_next = SEARCH;
            step_next = STEP_SETTLE;
            timer_next = 10'(GAIN_SETTLE_CYCLES - 1);
          end else begin
            state_next = ACQUIRE;
            step_next = STEP_RESET;
          end
        end else if (standby_request) begin
          state_next = STANDBY;
          step_next = STEP_RUN;
        end else if (!loss) begin
          // Track the drift by one code, and flag a step that reaches or presses against either end
          if (track_up) begin
            if (trim != 8'hFF) trim_next = trim + 8'd1;
            track_limit_next = trim >= 8'hFE;
          end else if (track_down) begin
            if (trim != 8'h00) trim_next = trim - 8'd1;
            track_limit_next = trim <= 8'h01;
          end
        end
      end

      // Divider released half a cycle before the oscillator restarts
      STANDBY: begin
        case (step)
          STEP_EXIT: begin
            state_next = ACQUIRE;
            step_next = STEP_RUN;
            timer_next = 10'(ACQUIRE_CYCLES - 1);
            lock_run_next = '0;
          end

          default: begin
            if (!standby_request) step_next = STEP_EXIT;
          end
        endcase
      end

      FAULT: begin
        restart_pending_next = 1'b0;
      end

      default: state_next = OFF;
    endcase

    // Restart once the reference is back: from holdover through the standby exit, from a count by a new search
    if (loss) begin
      if (state == ACQUIRE || state == LOCKED) begin
        state_next = STANDBY;
        step_next = STEP_RUN;
      end else if (state == SEARCH || state == GAIN) begin
        state_next = SEARCH;
        step_next = STEP_SETTLE;
        timer_next = 10'(GAIN_SETTLE_CYCLES - 1);
        count_start = 1'b0;
      end
    end

    // Re-search after a ratio change or a band write
    if (restart_pending_next && (state_next == SEARCH || state_next == GAIN
                                 || state_next == ACQUIRE || state_next == LOCKED)) begin
      state_next = SEARCH;
      step_next = STEP_SETTLE;
      timer_next = 10'(GAIN_SETTLE_CYCLES - 1);
      restart_pending_next = 1'b0;
      count_start = 1'b0;
    end

    if (!enable) begin
      state_next = OFF;
      count_start = 1'b0;
    end

    // Every band search starts from the search code
    if (state_next == OFF) trim_next = 8'(TRIM_SEARCH_CODE);
    if (state_next == SEARCH && step_next == STEP_SETTLE) begin
      trim_next = 8'(TRIM_SEARCH_CODE);
      fine_count_next = '0;
      fine_distance_next = 12'(SEARCH_CYCLES);
    end
  end

  // Let a count cut off by a restart finish, and hold the next search until it has
  logic count_busy;
  assign count_busy = count_phase != COUNT_IDLE;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= OFF;
      step <= STEP_SETTLE;
      tap <= TAP_MID;
      gain_pair <= PAIR_LOW_HIGH;
      timer <= '0;
      bit_index <= 2'd3;
      band <= 4'd0;
      icp <= 4'd0;
      kept <= 4'd0;
      kept_count <= '0;
      kept_distance <= 12'(SEARCH_CYCLES);
      search_count <= '0;
      gain_low <= '0;
      gain_high <= '0;
      lock_run <= '0;
      slip_run <= '0;
      retried <= 1'b0;
      cal_fail <= 1'b0;
      restart_pending <= 1'b0;
      trim <= 8'(TRIM_SEARCH_CODE);
      trim_round <= '0;
      fine_count <= '0;
      fine_distance <= 12'(SEARCH_CYCLES);
    end else begin
      state <= state_next;
      step <= step_next;
      tap <= tap_next;
      gain_pair <= gain_pair_next;
      timer <= (state_next == SEARCH && step_next == STEP_SETTLE && count_busy && timer_next == '0)
             ? 10'd1 : timer_next;
      bit_index <= bit_index_next;
      band <= band_next;
      icp <= icp_next;
      kept <= kept_next;
      kept_count <= kept_count_next;
      kept_distance <= kept_distance_next;
      search_count <= search_count_next;
      gain_low <= gain_low_next;
      gain_high <= gain_high_next;
      lock_run <= lock_run_next;
      slip_run <= slip_run_next;
      retried <= retried_next;
      cal_fail <= cal_fail_next;
      restart_pending <= restart_pending_next;
      trim <= trim_next;
      trim_round <= trim_round_next;
      fine_count <= fine_count_next;
      fine_distance <= fine_distance_next;
    end
  end

  // Reference toggle for the watchdog
  // Flip every 4 reference cycles. A flip every cycle is a 50 MHz square that a 51 MHz feedback clock samples
  // as standing still for about 26 edges, while at 12.5 MHz any feedback clock over 25 MHz sees each flip.
  logic [1:0] toggle_phase;
  logic       ref_toggle;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      toggle_phase <= 2'd0;
      ref_toggle <= 1'b0;
    end else begin
      toggle_phase <= toggle_phase + 2'd1;
      if (toggle_phase == 2'd3) ref_toggle <= !ref_toggle;
    end
  end

  // Watchdog arm and threshold
  // Both follow the registered state, a cycle after the outputs, so that a forced level is released only once
  // the registered outputs already hold it. The arm also drops while a loss is taken, which clears the loss.
  logic watch_arm;
  logic watch_fast;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      watch_arm <= 1'b0;
      watch_fast <= 1'b0;
    end else begin
      watch_arm <= (state == SEARCH || state == GAIN || state == ACQUIRE || state == LOCKED) && !gone_taken;
      watch_fast <= state == ACQUIRE || state == LOCKED;
    end
  end

  // Watchdog reset, asserted with the arm and released on the feedback
  logic [1:0] arm_pipe;
  logic       watch_reset_n;

  always_ff @(posedge fb or negedge watch_arm) begin
    if (!watch_arm) arm_pipe <= 2'b00;
    else arm_pipe <= {arm_pipe[0], 1'b1};
  end

  assign watch_reset_n = arm_pipe[1];

  // Feedback edges since the last flip
  logic       toggle_meta;
  logic       toggle_sync;
  logic       toggle_last;
  logic       toggle_flipped;
  logic       fast_meta;
  logic       fast_fb;
  logic [5:0] watch_count;
  logic       ref_gone_fast;

  assign toggle_flipped = toggle_sync != toggle_last;

  always_ff @(posedge fb or negedge watch_reset_n) begin
    if (!watch_reset_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
      fast_meta <= 1'b0;
      fast_fb <= 1'b0;
      watch_count <= '0;
      ref_gone <= 1'b0;
      ref_gone_fast <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
      fast_meta <= watch_fast;
      fast_fb <= fast_meta;
      if (toggle_flipped) watch_count <= '0;
      else if (!watch_count[5]) watch_count <= watch_count + 6'd1;

      // Mark the loss on either threshold, and force the outputs on the fast one
      if (!toggle_flipped && watch_count == 6'(WATCH_LONG_EDGES - 1)) ref_gone <= 1'b1;
      if (!toggle_flipped && fast_fb && watch_count >= 6'(WATCH_FAST_EDGES - 1)) begin
        ref_gone <= 1'b1;
        ref_gone_fast <= 1'b1;
      end
    end
  end

  // Sticky loss and trim flags, cleared by a read of STATUS
  logic ref_lost;
  logic trim_limit;
  logic track_limit;
  logic status_read;

  assign status_read = psel && penable && !pwrite && paddr == ADDR_STATUS;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      ref_lost <= 1'b0;
      trim_limit <= 1'b0;
      track_limit <= 1'b0;
    end else begin
      ref_lost <= loss || (ref_lost && !status_read);
      trim_limit <= (fine_limit && state_next == GAIN) || (trim_limit && !status_read);
      track_limit <= (track_limit_next && state_next == LOCKED) || (track_limit && !status_read);
    end
  end

  // Outputs from the next state, so that each leaves a flip-flop
  // The reset outputs are stored inverted, as run levels, because the kit's set flip-flops take about 0.3 ns longer
  // from the clock than its reset ones, and the release outputs must leave within 3 ns of the ref_clk pin.
  logic div_run_rise;
  logic div_run_hold;
  logic div_run_fall;
  logic divider_held;
  logic cp_en_clocked;
  logic pfd_run_clocked;
  logic lock_clocked;

  assign divider_held = state_next == OFF || state_next == BIAS || state_next == FAULT
                     || (state_next == STANDBY && step_next != STEP_EXIT);

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      bias_en <= 1'b0;
      vco_en <= 1'b0;
      cp_en_clocked <= 1'b0;
      pfd_run_clocked <= 1'b0;
      div_run_rise <= 1'b0;
      div_run_hold <= 1'b0;
      pre <= 1'b0;
      pre_sel <= PRE_SEL_MID;
      ratio <= 1'b1;
      lock_clocked <= 1'b0;
      trim_fast <= 1'b0;
    end else begin
      bias_en <= state_next != OFF;
      vco_en <= state_next == SEARCH || state_next == GAIN || state_next == ACQUIRE || state_next == LOCKED;
      cp_en_clocked <= (state_next == ACQUIRE && step_next == STEP_RUN) || state_next == LOCKED;
      pfd_run_clocked <= (state_next == ACQUIRE && step_next == STEP_RUN) || state_next == LOCKED;
      div_run_hold <= !divider_held;
      div_run_rise <= !(divider_held || (state_next == ACQUIRE && step_next == STEP_RESET));
      pre <= state_next == SEARCH || state_next == GAIN;
      pre_sel <= (state_next == GAIN) ? tap_select(gain_pair_next, tap_next) : PRE_SEL_MID;
      ratio <= ratio_eight;
      lock_clocked <= state_next == LOCKED;
      trim_fast <= (state_next == SEARCH
                    && (step_next == STEP_SETTLE || step_next == STEP_TRIM_SETTLE || step_next == STEP_TRIM_COUNT))
                || (state_next == GAIN && step_next == STEP_SETTLE && tap_next == TAP_LOWER);
    end
  end

  // Standby exit releases the divider on the falling edge
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) div_run_fall <= 1'b0;
    else div_run_fall <= div_run_hold;
  end

  assign div_rst = !(div_run_rise && div_run_fall);

  // Hold over at once on the watchdog's fast trip, without waiting for the reference
  // Each output is one gate after its register and the trip flag, so it cannot glitch on a decode. A trip at the
  // instant of ACQUIRE's release or lock edge can still leave a pulse of a gate delay before the trip holds it off.
  assign lock = lock_clocked && !ref_gone_fast;
  assign cp_en = cp_en_clocked && !ref_gone_fast;
  assign pfd_rst = !pfd_run_clocked || ref_gone_fast;

  // Register reads
  logic [7:0] search_count_low, search_count_high;
  logic [7:0] gain_low_low, gain_low_high;
  logic [7:0] gain_high_low, gain_high_high;
  logic [7:0] fine_count_low, fine_count_high;

  assign search_count_low = search_count[7:0];
  assign search_count_high = {4'h0, search_count[11:8]};
  assign gain_low_low = gain_low[7:0];
  assign gain_low_high = {4'h0, gain_low[11:8]};
  assign gain_high_low = gain_high[7:0];
  assign gain_high_high = {4'h0, gain_high[11:8]};
  assign fine_count_low = fine_count[7:0];
  assign fine_count_high = {4'h0, fine_count[11:8]};

  always_comb begin
    prdata = 8'h00;
    if (psel) begin
      case (paddr)
        ADDR_CONTROL: prdata = {3'b000, manual, auto_search, ratio_eight, standby_request, enable};
        ADDR_STATUS: prdata = {track_limit, trim_limit, ref_lost, cal_fail, lock_clocked, state};
        ADDR_BAND: prdata = {manual_band, band};
        ADDR_ICP: prdata = {2'b00, gain_pair, icp};
        ADDR_SEARCH_COUNT_LOW: prdata = search_count_low;
        ADDR_SEARCH_COUNT_HIGH: prdata = search_count_high;
        ADDR_GAIN_LOW_LOW: prdata = gain_low_low;
        ADDR_GAIN_LOW_HIGH: prdata = gain_low_high;
        ADDR_GAIN_HIGH_LOW: prdata = gain_high_low;
        ADDR_GAIN_HIGH_HIGH: prdata = gain_high_high;
        ADDR_TRIM: prdata = trim;
        ADDR_FINE_COUNT_LOW: prdata = fine_count_low;
        ADDR_FINE_COUNT_HIGH: prdata = fine_count_high;
        default: prdata = 8'h00;
      endcase
    end
  end

endmodule
