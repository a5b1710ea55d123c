`timescale 1ns / 1ps

module clorail_ctrl
  import clorail_ctrl_pkg::*;
(
  input  logic                  clk_ref,
  input  logic                  rstb,
  input  logic                  fb,
  input  logic                  clk_pre,

  input  logic                  wr_en,
  input  logic [4:0]            addr,
  input  logic [15:0]           wdata,
  output logic [15:0]           rdata,

  output logic                  en,
  output logic                  ff_en,
  output logic                  hold,
  output logic                  preset,
  output logic [1:0]            psel,
  output logic [2:0]            band,
  output logic [3:0]            trim,
  output logic [3:0]            n,
  output logic                  div_rstb,
  output logic                  pfd_rst,
  output logic                  sel,
  output logic                  lock,
  output logic                  mux_escape,
  output logic                  mux_rstb,
  output logic [ERROR_BITS-1:0] errors
);

  // resets, one synchroniser a domain

  logic ref_rstb;
  logic fb_rstb;
  logic pre_rstb;

  clorail_reset_sync ref_reset (.clk(clk_ref), .rstb(rstb), .rstb_out(ref_rstb));
  clorail_reset_sync fb_reset (.clk(fb), .rstb(rstb), .rstb_out(fb_rstb));
  clorail_reset_sync pre_reset (.clk(clk_pre), .rstb(rstb), .rstb_out(pre_rstb));

  // clk_pre and fb counts, Gray coded into the reference domain

  logic [COUNT_BITS-1:0] pre_gray;
  logic [COUNT_BITS-1:0] pre_gray_sync;
  logic [FB_COUNT_BITS-1:0] fb_gray;
  logic [FB_COUNT_BITS-1:0] fb_gray_sync;

  clorail_gray_counter #(.BITS(COUNT_BITS)) pre_counter (.clk(clk_pre), .rstb(pre_rstb), .gray(pre_gray));
  clorail_sync #(.BITS(COUNT_BITS)) pre_sync (.clk(clk_ref), .rstb(ref_rstb), .d(pre_gray), .q(pre_gray_sync));
  clorail_gray_counter #(.BITS(FB_COUNT_BITS)) fb_counter (.clk(fb), .rstb(fb_rstb), .gray(fb_gray));
  clorail_sync #(.BITS(FB_COUNT_BITS)) fb_sync (.clk(clk_ref), .rstb(ref_rstb), .d(fb_gray), .q(fb_gray_sync));

  logic [COUNT_BITS-1:0] pre_count;
  logic [FB_COUNT_BITS-1:0] fb_count;

  assign pre_count = gray_to_binary(pre_gray_sync);
  assign fb_count = FB_COUNT_BITS'(gray_to_binary(COUNT_BITS'(fb_gray_sync)));

  // loss of reference, in the fb domain
  // the reference's edges are counted in Gray code on its falling edge, half a period from fb's
  // edges in lock. the flag drives hold with no crossing, because the reference domain has no clock
  // then. ack clears it, and is high where the detector is not armed and once the flag is seen.

  logic [REF_COUNT_BITS-1:0] ref_count;
  logic [REF_COUNT_BITS-1:0] ref_gray;
  logic [REF_COUNT_BITS-1:0] ref_gray_fb;
  logic [REF_COUNT_BITS-1:0] ref_gray_last;
  logic ack;
  logic ack_fb;
  logic lock_reg;
  logic quiet_short_fb;
  logic [QUIET_BITS-1:0] ref_quiet;
  logic [QUIET_BITS-1:0] quiet_limit;
  logic ref_lost;
  logic ref_lost_sync;

  always_ff @(negedge clk_ref or negedge ref_rstb) begin
    if (!ref_rstb) begin
      ref_count <= '0;
      ref_gray <= '0;
    end else begin
      ref_count <= ref_count + 1'b1;
      ref_gray <= ref_count ^ (ref_count >> 1);
    end
  end

  clorail_sync #(.BITS(REF_COUNT_BITS)) ref_count_sync (.clk(fb), .rstb(fb_rstb), .d(ref_gray), .q(ref_gray_fb));
  clorail_sync ack_sync (.clk(fb), .rstb(fb_rstb), .d(ack), .q(ack_fb));
  clorail_sync quiet_sync (.clk(fb), .rstb(fb_rstb), .d(lock_reg), .q(quiet_short_fb));

  // quiet count, shorter in lock
  assign quiet_limit = quiet_short_fb ? QUIET_BITS'(REF_QUIET_LOCK - 1) : QUIET_BITS'(REF_QUIET_SEARCH - 1);

  always_ff @(posedge fb or negedge fb_rstb) begin
    if (!fb_rstb) begin
      ref_gray_last <= '0;
      ref_quiet <= '0;
      ref_lost <= 1'b0;
    end else begin
      ref_gray_last <= ref_gray_fb;
      if (ack_fb) begin
        ref_quiet <= '0;
        ref_lost <= 1'b0;
      end else if (ref_gray_fb != ref_gray_last) begin
        ref_quiet <= '0;
      end else if (ref_quiet >= quiet_limit) begin
        ref_lost <= 1'b1;
      end else begin
        ref_quiet <= ref_quiet + 1'b1;
      end
    end
  end

  clorail_sync lost_sync (.clk(clk_ref), .rstb(ref_rstb), .d(ref_lost), .q(ref_lost_sync));

  // clk_pll stopped, from the clk_pre count in the reference domain
  // the count moves by at most 9 a reference cycle while the ring runs, so its low 4 bits show every
  // move, and at least once every two cycles with the slowest band at slow (135 MHz).

  logic [3:0] pre_last;
  logic [3:0] pre_quiet;
  logic pre_moved;
  logic pre_stopped;
  logic escape_reg;

  assign pre_moved = pre_count[3:0] != pre_last;
  assign pre_stopped = !pre_moved && pre_quiet == 4'(PRE_QUIET_CYCLES - 1);

  // register block

  logic [3:0] n_reg;
  logic [3:0] n_out;
  logic [3:0] n_next;
  logic [MODE_BITS-1:0] mode;
  logic [7:0] slew_rate;
  logic [SUPPLY_BITS-1:0] supply;
  logic [2:0] band_override;
  logic [3:0] trim_override;
  logic [1:0] tap_override;
  logic [7:0] trim_table [16];
  logic n_write;
  logic n_valid;
  logic n_same;

  logic ff_enable;
  logic band_override_on;
  logic trim_override_on;
  logic tap_override_on;
  logic slew_on;
  logic slew_write;
  logic slew_stop;
  logic [3:0] n_ramp;

  assign ff_enable = mode[0];
  assign band_override_on = mode[1];
  assign trim_override_on = mode[2];
  assign tap_override_on = mode[3];
  assign slew_on = mode[4];
  assign n_write = wr_en && addr == REG_N;
  assign n_valid = wdata >= 16'(N_MIN) && wdata <= 16'(N_MAX);
  assign n_same = wdata[3:0] == n_reg;

  always_ff @(posedge clk_ref or negedge ref_rstb) begin
    if (!ref_rstb) begin
      n_reg <= N_RESET;
      mode <= MODE_BITS'(1);
      slew_rate <= SLEW_RATE_RESET;
      supply <= SUPPLY_RESET;
      band_override <= '0;
      trim_override <= TRIM_RESET;
      tap_override <= MIDDLE_TAP;
      for (int code = 0; code < 16; code++) trim_table[code] <= TRIM_TABLE_RESET[code*8 +: 8];
    end else begin
      // a ramp that stops short keeps the divider where it is, and N reads that value
      if (slew_stop) n_reg <= n_ramp;
      if (wr_en) begin
        case (addr)
          REG_N: if (n_valid) n_reg <= wdata[3:0];
          REG_MODE: mode <= wdata[MODE_BITS-1:0];
          REG_SLEW_RATE: slew_rate <= wdata[7:0];
          REG_SUPPLY: supply <= wdata[SUPPLY_BITS-1:0];
          REG_OVERRIDE: begin
            band_override <= wdata[2:0];
            trim_override <= wdata[7:4];
            tap_override <= wdata[9:8];
          end
          default: if (addr[4]) trim_table[addr[3:0]] <= wdata[7:0];
        endcase
      end
    end
  end

  // n for the divider, moved on the falling edge, for every write and every step of a ramp
  // in lock fb rises with clk_ref, and the divider loads n a ring cycle after fb, so n must not move
  // near the rising edge.
  always_ff @(negedge clk_ref or negedge ref_rstb) begin
    if (!ref_rstb) n_out <= N_RESET;
    else n_out <= n_next;
  end

  // sequencer

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0] band_reg;
  logic [2:0] search_band;
  logic [1:0] search_bit;
  logic [3:0] trim_reg;
  logic [1:0] psel_reg;
  logic preset_reg;
  logic hold_reg;
  logic en_reg;
  logic div_rstb_reg;
  logic pfd_rst_reg;
  logic sel_reg;
  logic [COUNT_BITS-1:0] window_start;
  logic [FB_COUNT_BITS-1:0] fb_start;
  logic [COUNT_BITS-1:0] count_low;
  logic [COUNT_BITS-1:0] count_high;
  logic signed [TOTAL_BITS-1:0] total;
  logic cleared;
  logic counting;
  logic [2:0] lock_windows;
  logic [3:0] acquire_windows;
  logic [4:0] trim_index;
  logic [3:0] best_trim;
  logic [17:0] best_error;
  logic [2:0] last_good_band;
  logic [3:0] last_good_trim;
  logic [ERROR_BITS-1:0] error_reg;

  // slew and warm relock
  logic [POSITION_BITS-1:0] position;
  logic signed [FRACTION_BITS+1:0] residue;
  logic retrim;
  logic [3:0] retrim_n;
  logic [2:0] ramp_end;
  logic fresh;
  logic warm_used;
  logic warm_miss;
  logic warm_acquire;
  logic [1:0] tap_first;
  logic [WARM_ENTRIES-1:0] warm_valid;
  logic [2:0] warm_band [WARM_ENTRIES];
  logic [COUNT_BITS-1:0] warm_low [WARM_ENTRIES];
  logic [COUNT_BITS-1:0] warm_high [WARM_ENTRIES];
  logic [1:0] warm_tap [WARM_ENTRIES];

  // window arithmetic

  logic [COUNT_BITS-1:0] window_count;
  logic [COUNT_BITS-1:0] target_count;
  logic [FB_COUNT_BITS-1:0] fb_window;
  logic signed [FB_COUNT_BITS:0] fb_difference;
  logic signed [FB_COUNT_BITS+1:0] new_total;
  logic total_out;
  logic fb_stopped;

  assign window_count = pre_count - window_start;
  assign target_count = COUNT_BITS'(TARGET_PER_N * n_reg);
  assign fb_window = fb_count - fb_start;
  assign fb_difference = $signed({1'b0, fb_window}) - (FB_COUNT_BITS + 1)'(WINDOW_CYCLES);
  assign new_total = fb_difference + (FB_COUNT_BITS + 2)'(total);
  assign total_out = new_total >= (FB_COUNT_BITS + 2)'(LOCK_TOTAL) || new_total <= -(FB_COUNT_BITS + 2)'(LOCK_TOTAL);
  assign fb_stopped = fb_window == '0;

  // tap nearest the lock voltage predicted from the two counts, for the first cycle of the move

  logic signed [COUNT_BITS+1:0] span_now;
  logic signed [COUNT_BITS+1:0] offset_now;
  logic signed [COUNT_BITS+4:0] offset_six;
  logic [1:0] tap_predicted;
  logic bracketed;

  assign span_now = $signed({2'b00, window_count}) - $signed({2'b00, count_low});
  assign offset_now = $signed({2'b00, target_count}) - $signed({2'b00, count_low});
  assign offset_six = offset_now * 6;
  assign tap_predicted = 2'(offset_six > span_now) + 2'(offset_six > 3 * span_now) + 2'(offset_six > 5 * span_now);
  assign bracketed = span_now > 0 && offset_now >= 0 && offset_now <= span_now;

  // preset dither between the two taps around the predicted lock voltage
  // a first-order sigma-delta sets the duty to the exact fraction of counts, so C1 settles
  // between the taps. its accumulator is mirrored halfway through the move, so that it ends at
  // the middle of its range.

  logic [COUNT_BITS-1:0] span;
  logic [COUNT_BITS+1:0] offset_three;
  logic [1:0] tap_base;
  logic [COUNT_BITS+1:0] tap_fraction;
  logic [COUNT_BITS-1:0] dither;
  logic [COUNT_BITS-1:0] dither_from;
  logic [COUNT_BITS+2:0] dither_sum;
  logic dither_up;

  assign span = count_high - count_low;
  assign offset_three = (COUNT_BITS + 2)'(offset_now * 3);

  always_comb begin
    if (offset_now <= 0) begin
      tap_base = 2'd0;
      tap_fraction = '0;
    end else if (offset_now >= $signed({2'b00, span})) begin
      tap_base = 2'd3;
      tap_fraction = '0;
    end else if (offset_three >= 2 * span) begin
      tap_base = 2'd2;
      tap_fraction = offset_three - 2 * span;
    end else if (offset_three >= span) begin
      tap_base = 2'd1;
      tap_fraction = offset_three - span;
    end else begin
      tap_base = 2'd0;
      tap_fraction = offset_three;
    end
  end

  assign dither_from = timer == TIMER_BITS'(DITHER_CYCLES) && dither != '0 ? span - dither : dither;
  assign dither_sum = dither_from + tap_fraction;
  assign dither_up = tap_fraction != '0 && dither_sum >= span;

  // gain check, trim table times the clk_pre span against GAIN_TARGET times N

  logic [17:0] product;
  logic [17:0] target_gain;
  logic [17:0] gain_error;
  logic gain_fails;

  // while a ramp moves N, the trim is searched again for each N it passes, from the same counts
  assign product = trim_table[trim_index[3:0]] * span;
  assign target_gain = 18'(GAIN_TARGET * (retrim ? retrim_n : n_reg));
  assign gain_error = product > target_gain ? product - target_gain : target_gain - product;
  assign gain_fails = 23'(best_error) * GAIN_TOLERANCE_DEN > 23'(target_gain) * GAIN_TOLERANCE_NUM;

  // ramp of the divide ratio
  // a first-order modulator turns the fractional N into integer n. its residue starts at half a
  // ring cycle, so fb moves by at most half a cycle either way, and each step is clamped to one N,
  // since a carry that lands as the integer part moves would otherwise skip one.

  logic [POSITION_BITS-1:0] position_target;
  logic [POSITION_BITS-1:0] position_next;
  logic [7:0] step_limit;
  logic [7:0] slew_step;
  logic [POSITION_BITS-1:0] step_wide;
  logic signed [POSITION_BITS+1:0] quantizer_in;
  logic [3:0] n_quantized;
  logic [3:0] n_step;
  logic signed [FRACTION_BITS+1:0] residue_next;
  logic [3:0] position_round;
  logic ramp_done;

  assign position_target = {n_reg, FRACTION_BITS'(0)};
  assign step_limit = slew_limit(position[POSITION_BITS-1:FRACTION_BITS]);
  assign slew_step = slew_rate == '0 ? 8'd1 : slew_rate > step_limit ? step_limit : slew_rate;
  assign step_wide = POSITION_BITS'(slew_step);

  always_comb begin
    if (position + step_wide < position_target) position_next = position + step_wide;
    else if (position > position_target + step_wide) position_next = position - step_wide;
    else position_next = position_target;
  end

  assign quantizer_in = $signed({2'b00, position}) + (POSITION_BITS + 2)'(residue);
  assign n_quantized = quantizer_in[POSITION_BITS-1:FRACTION_BITS];

  always_comb begin
    if (n_quantized > n_ramp + 4'd1) n_step = n_ramp + 4'd1;
    else if (n_quantized + 4'd1 < n_ramp) n_step = n_ramp - 4'd1;
    else n_step = n_quantized;
  end

  assign residue_next = (FRACTION_BITS + 2)'(quantizer_in - $signed({2'b00, n_step, FRACTION_BITS'(0)}));
  assign position_round = 4'((position + POSITION_BITS'(1 << (FRACTION_BITS - 1))) >> FRACTION_BITS);
  assign ramp_done = position == position_target && n_ramp == n_reg && residue >= 0
    && residue < (FRACTION_BITS + 2)'(1 << FRACTION_BITS) && !retrim;

  // the band covers a target whose count, on the line through the two calibration counts, falls
  // inside the control window at the supply range written: 256 (8 N - low) between the range's
  // bounds times (high - low). the bounds are read at the write alone.

  logic [7:0] window_low;
  logic [7:0] window_high;
  logic signed [COUNT_BITS+1:0] slew_offset;
  logic [COUNT_BITS+9:0] slew_scaled;
  logic covered;

  always_comb begin
    case (supply)
      2'd1: begin
        window_low = 8'(WINDOW_LOW_256_SUPPLY_1);
        window_high = 8'(WINDOW_HIGH_256_SUPPLY_1);
      end
      2'd2: begin
        window_low = 8'(WINDOW_LOW_256_SUPPLY_2);
        window_high = 8'(WINDOW_HIGH_256_SUPPLY_2);
      end
      2'd3: begin
        window_low = 8'(WINDOW_LOW_256_SUPPLY_3);
        window_high = 8'(WINDOW_HIGH_256_SUPPLY_3);
      end
      default: begin
        window_low = 8'(WINDOW_LOW_256);
        window_high = 8'(WINDOW_HIGH_256);
      end
    endcase
  end

  logic slew_ready;
  logic n_change;
  logic mode_clear;

  assign slew_offset = $signed({2'b00, COUNT_BITS'(TARGET_PER_N * wdata[3:0])}) - $signed({2'b00, count_low});
  assign slew_scaled = {slew_offset[COUNT_BITS:0], FRACTION_BITS'(0)};
  assign covered = count_high > count_low && slew_offset >= 0
    && slew_scaled >= (COUNT_BITS + 10)'(window_low) * (COUNT_BITS + 10)'(span)
    && slew_scaled <= (COUNT_BITS + 10)'(window_high) * (COUNT_BITS + 10)'(span);
  // a write in the lock check after a ramp, with the tile still on clk_pll, slews too
  assign slew_ready = slew_on && (state == STATE_RUN || state == STATE_SLEW || (state == STATE_ACQUIRE && sel_reg));
  assign n_change = n_write && n_valid && !n_same;
  assign slew_write = n_change && slew_ready && covered;
  assign mode_clear = wr_en && addr == REG_MODE && !wdata[4];
  assign slew_stop = state == STATE_SLEW && !n_change && (ref_lost_sync || mode_clear);
  assign n_next = state == STATE_SLEW ? n_ramp : n_reg;

  // warm table, one entry a divide ratio

  logic [2:0] warm_index;
  logic warm_hit;
  logic [2:0] stored_index;

  assign warm_index = 3'(wdata[3:0] - 4'(N_MIN));
  assign warm_hit = n_valid && warm_valid[warm_index] && !band_override_on;
  assign stored_index = 3'(n_reg - 4'(N_MIN));

  logic [ERROR_BITS-1:0] error_clear;
  logic relock_write;
  logic calibrating;
  logic armed;
  logic lost_seen;

  assign error_clear = wr_en && addr == REG_ERROR ? wdata[ERROR_BITS-1:0] : '0;

  // a write of the N already in the register starts a new calibration only from the failure state
  assign relock_write = n_write && n_valid && (!n_same || state == STATE_FAIL) && !slew_write;

  assign calibrating = state >= STATE_SEARCH_MOVE && state <= STATE_TAP_MOVE;
  assign armed = calibrating || state == STATE_ACQUIRE || state == STATE_RUN || state == STATE_SLEW;

  always_ff @(posedge clk_ref or negedge ref_rstb) begin : sequencer
    logic relock;
    logic warm_start;
    logic warm_failed;
    logic judge;
    logic retrim_start;
    logic [3:0] retrim_for;
    logic [2:0] kept;
    relock = 1'b0;
    warm_start = 1'b0;
    warm_failed = 1'b0;
    judge = 1'b0;
    retrim_start = 1'b0;
    retrim_for = '0;
    kept = '0;
    if (!ref_rstb) begin
      state <= STATE_START;
      timer <= TIMER_BITS'(START_CYCLES - 1);
      band_reg <= BAND_RESET;
      search_band <= '0;
      search_bit <= '0;
      trim_reg <= TRIM_RESET;
      psel_reg <= MIDDLE_TAP;
      preset_reg <= 1'b0;
      hold_reg <= 1'b1;
      en_reg <= 1'b0;
      div_rstb_reg <= 1'b0;
      pfd_rst_reg <= 1'b1;
      sel_reg <= 1'b0;
      lock_reg <= 1'b0;
      window_start <= '0;
      fb_start <= '0;
      count_low <= '0;
      count_high <= '0;
      total <= '0;
      cleared <= 1'b0;
      counting <= 1'b0;
      lock_windows <= '0;
      acquire_windows <= '0;
      trim_index <= '0;
      dither <= '0;
      best_trim <= TRIM_RESET;
      best_error <= '1;
      last_good_band <= BAND_RESET;
      last_good_trim <= TRIM_RESET;
      error_reg <= '0;
      ack <= 1'b1;
      lost_seen <= 1'b0;
      position <= {N_RESET, FRACTION_BITS'(0)};
      residue <= '0;
      n_ramp <= N_RESET;
      retrim <= 1'b0;
      retrim_n <= N_RESET;
      ramp_end <= RAMP_NONE;
      fresh <= 1'b0;
      warm_used <= 1'b0;
      warm_miss <= 1'b0;
      warm_acquire <= 1'b0;
      tap_first <= MIDDLE_TAP;
      warm_valid <= '0;
      for (int entry = 0; entry < WARM_ENTRIES; entry++) begin
        warm_band[entry] <= '0;
        warm_low[entry] <= '0;
        warm_high[entry] <= '0;
        warm_tap[entry] <= '0;
      end
    end else begin
      error_reg <= error_reg & ~error_clear;
      if (ref_lost_sync) error_reg[ERROR_REFERENCE] <= 1'b1;
      if (n_write && !n_valid) error_reg[ERROR_N] <= 1'b1;
      ack <= !armed || ref_lost_sync;
      lost_seen <= ref_lost_sync;
      if (timer != '0) timer <= timer - 1'b1;

      // a write of N during start-up is taken when band search begins
      relock = relock_write && state != STATE_START;
      warm_start = relock && warm_hit;
      if (slew_write) begin
        // a write during a ramp retargets it from where it is
        if (state == STATE_SLEW) begin
          ramp_end <= RAMP_RETARGET;
        end else begin
          position <= {n_reg, FRACTION_BITS'(0)};
          residue <= (FRACTION_BITS + 2)'(1 << (FRACTION_BITS - 1));
          n_ramp <= n_reg;
          retrim_n <= n_reg;
          timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
          fb_start <= fb_count;
        end
        state <= STATE_SLEW;
        lock_reg <= 1'b0;
      end else if (!relock && calibrating && ref_lost_sync) begin
        // the reference was lost: the count that it may fall in is taken again. the flag can arrive
        // two fb cycles and three reference cycles after the reference returns, so a loss seen in a
        // settle repeats the count before it. no settle ends while the flag is up, and the divider
        // runs again after the move to the lock voltage, or the flag could never be cleared.
        timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
        if (!lost_seen) begin
          case (state)
            STATE_LOW_COUNT, STATE_HIGH_MOVE: begin
              state <= STATE_LOW_MOVE;
              psel_reg <= LOW_TAP;
            end
            STATE_HIGH_COUNT, STATE_TAP_MOVE: begin
              state <= STATE_HIGH_MOVE;
              psel_reg <= HIGH_TAP;
              div_rstb_reg <= 1'b1;
            end
            // band search, or the settle at tap 0 after it
            default: relock = 1'b1;
          endcase
        end
      end else if (!relock) begin
        case (state)
          STATE_START: begin
            en_reg <= 1'b1;
            preset_reg <= 1'b1;
            psel_reg <= MIDDLE_TAP;
            hold_reg <= 1'b1;
            pfd_rst_reg <= 1'b1;
            sel_reg <= 1'b0;
            lock_reg <= 1'b0;
            div_rstb_reg <= timer < TIMER_BITS'(START_CYCLES - DIVIDER_RESET_CYCLES);
            relock = timer == '0;
          end

          // band search for the fastest band that falls short of the target at the middle tap,
          // so that vc locks just above it; each step counts the band below its trial
          STATE_SEARCH_MOVE: if (timer == '0) begin
            state <= STATE_SEARCH_COUNT;
            timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
            window_start <= pre_count;
            fb_start <= fb_count;
          end

          STATE_SEARCH_COUNT: if (timer == '0) begin
            kept = window_count >= target_count ? band_reg + 3'd1 : search_band;
            search_band <= kept;
            timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
            if (fb_stopped) begin
              state <= STATE_START;
              timer <= TIMER_BITS'(START_CYCLES - 1);
              error_reg[ERROR_FEEDBACK] <= 1'b1;
            end else if (search_bit != '0) begin
              state <= STATE_SEARCH_MOVE;
              band_reg <= (kept | (3'b001 << (search_bit - 1'b1))) - 3'd1;
              search_bit <= search_bit - 1'b1;
            end else begin
              state <= STATE_LOW_MOVE;
              band_reg <= kept;
              psel_reg <= LOW_TAP;
            end
          end

          // gain calibration at the end taps
          STATE_LOW_MOVE: if (timer == '0) begin
            state <= STATE_LOW_COUNT;
            timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
            window_start <= pre_count;
            fb_start <= fb_count;
          end

          STATE_LOW_COUNT: if (timer == '0) begin
            if (fb_stopped) begin
              state <= STATE_START;
              timer <= TIMER_BITS'(START_CYCLES - 1);
              error_reg[ERROR_FEEDBACK] <= 1'b1;
            end else begin
              state <= STATE_HIGH_MOVE;
              timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
              count_low <= window_count;
              psel_reg <= HIGH_TAP;
            end
          end

          STATE_HIGH_MOVE: if (timer == '0) begin
            state <= STATE_HIGH_COUNT;
            timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
            window_start <= pre_count;
            fb_start <= fb_count;
          end

          STATE_HIGH_COUNT: if (timer == '0) begin
            count_high <= window_count;
            if (fb_stopped) begin
              state <= STATE_START;
              timer <= TIMER_BITS'(START_CYCLES - 1);
              error_reg[ERROR_FEEDBACK] <= 1'b1;
            end else if (!bracketed && !band_override_on) begin
              state <= STATE_FAIL;
              error_reg[ERROR_BAND] <= 1'b1;
            end else begin
              state <= STATE_TAP_MOVE;
              timer <= TIMER_BITS'(2 * DITHER_CYCLES);
              psel_reg <= tap_override_on ? tap_override : tap_predicted;
              div_rstb_reg <= 1'b0;
              dither <= span_now[COUNT_BITS:1];
              trim_index <= '0;
              best_error <= '1;
              tap_first <= tap_predicted;
              fresh <= 1'b1;
            end
          end

          // acquire, with the trim chosen while the preset moves to the predicted lock voltage
          // the divider is held through the move and released with the PFD at a reference edge,
          // so that its first fb edge lands about a reference period later, near the next one.
          STATE_TAP_MOVE: begin
            if (timer != '0 && !tap_override_on) begin
              psel_reg <= tap_base + 2'(dither_up);
              dither <= dither_up ? COUNT_BITS'(dither_sum - span) : COUNT_BITS'(dither_sum);
            end
            if (!trim_index[4]) begin
              trim_index <= trim_index + 1'b1;
              if (gain_error < best_error) begin
                best_error <= gain_error;
                best_trim <= trim_index[3:0];
              end
            end
            if (timer == '0 && trim_index[4]) begin
              if (!trim_override_on && gain_fails) begin
                state <= STATE_FAIL;
                error_reg[ERROR_GAIN] <= 1'b1;
              end else begin
                state <= STATE_ACQUIRE;
                timer <= TIMER_BITS'(FB_FILL_CYCLES - 1);
                counting <= 1'b0;
                trim_reg <= trim_override_on ? trim_override : best_trim;
                last_good_band <= band_reg;
                last_good_trim <= trim_override_on ? trim_override : best_trim;
                preset_reg <= 1'b0;
                hold_reg <= 1'b0;
                pfd_rst_reg <= 1'b0;
                div_rstb_reg <= 1'b1;
                total <= '0;
                cleared <= 1'b0;
                lock_windows <= '0;
                acquire_windows <= '0;
              end
            end
          end

          // lock, with the running total cleared once at the first window with no difference
          // the first window opens a few cycles after the release, once the released divider's
          // edges have reached the synchronised fb count.
          STATE_ACQUIRE: begin
            if (ref_lost_sync) begin
              state <= STATE_RETURN;
              timer <= TIMER_BITS'(RETURN_CYCLES - 1);
              hold_reg <= 1'b1;
              pfd_rst_reg <= 1'b1;
              sel_reg <= 1'b0;
              lock_reg <= 1'b0;
              fb_start <= fb_count;
            end else if (pre_stopped) begin
              state <= STATE_START;
              timer <= TIMER_BITS'(START_CYCLES - 1);
              error_reg[ERROR_FEEDBACK] <= 1'b1;
              lock_reg <= 1'b0;
            end else if (timer == '0 && !counting) begin
              timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
              fb_start <= fb_count;
              counting <= 1'b1;
            end else if (timer == '0) begin
              timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
              fb_start <= fb_count;
              if (fb_stopped) begin
                state <= STATE_START;
                timer <= TIMER_BITS'(START_CYCLES - 1);
                error_reg[ERROR_FEEDBACK] <= 1'b1;
                lock_reg <= 1'b0;
              end else if (!cleared) begin
                if (fb_difference == 0) begin
                  cleared <= 1'b1;
                  total <= '0;
                end else if (acquire_windows == 4'(ACQUIRE_WINDOWS - 1)) begin
                  relock = 1'b1;
                  warm_failed = warm_acquire;
                  if (!warm_acquire) error_reg[ERROR_LOCK] <= 1'b1;
                end else begin
                  acquire_windows <= acquire_windows + 1'b1;
                end
              end else if (total_out) begin
                relock = 1'b1;
                warm_failed = warm_acquire;
                if (!warm_acquire) error_reg[ERROR_LOCK] <= 1'b1;
              end else begin
                total <= TOTAL_BITS'(new_total);
                lock_reg <= 1'b1;
                lock_windows <= lock_windows + 1'b1;
                if (lock_windows == 3'(LOCK_HOLD_WINDOWS) && !escape_reg) begin
                  state <= STATE_RUN;
                  sel_reg <= 1'b1;
                  warm_acquire <= 1'b0;
                  fresh <= 1'b0;
                  // a calibration that locked is kept for its N
                  if (fresh) begin
                    warm_valid[stored_index] <= 1'b1;
                    warm_band[stored_index] <= band_reg;
                    warm_low[stored_index] <= count_low;
                    warm_high[stored_index] <= count_high;
                    warm_tap[stored_index] <= tap_first;
                  end
                end
              end
            end
          end

          // clk_pll stopped: sel falls at the edge that raises the escape, so the mux's reference
          // side is requested as its clk_pll side is cleared
          STATE_RUN: begin
            if (ref_lost_sync) begin
              state <= STATE_RETURN;
              timer <= TIMER_BITS'(RETURN_CYCLES - 1);
              hold_reg <= 1'b1;
              pfd_rst_reg <= 1'b1;
              sel_reg <= 1'b0;
              lock_reg <= 1'b0;
              fb_start <= fb_count;
            end else if (pre_stopped) begin
              state <= STATE_START;
              timer <= TIMER_BITS'(START_CYCLES - 1);
              error_reg[ERROR_FEEDBACK] <= 1'b1;
              sel_reg <= 1'b0;
              lock_reg <= 1'b0;
            end else if (timer == '0) begin
              timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
              fb_start <= fb_count;
              if (fb_stopped) begin
                state <= STATE_START;
                timer <= TIMER_BITS'(START_CYCLES - 1);
                error_reg[ERROR_FEEDBACK] <= 1'b1;
                sel_reg <= 1'b0;
                lock_reg <= 1'b0;
              end else if (total_out) begin
                relock = 1'b1;
                error_reg[ERROR_LOCK] <= 1'b1;
              end else begin
                total <= TOTAL_BITS'(new_total);
              end
            end
          end

          // ramp of the divide ratio, the tile kept on clk_pll and lock judged again at its end
          // a loss of the reference stops it at the present n, which N then reads, and the loop
          // relocks there as from run. a write of MODE that clears the slew bit stops it the same
          // way with the tile kept on clk_pll.
          STATE_SLEW: begin
            if (ref_lost_sync) begin
              state <= STATE_RETURN;
              timer <= TIMER_BITS'(RETURN_CYCLES - 1);
              hold_reg <= 1'b1;
              pfd_rst_reg <= 1'b1;
              sel_reg <= 1'b0;
              fb_start <= fb_count;
              ramp_end <= RAMP_REFERENCE;
              retrim_start = 1'b1;
              retrim_for = n_ramp;
            end else if (mode_clear) begin
              judge = 1'b1;
              ramp_end <= RAMP_MODE;
              retrim_start = 1'b1;
              retrim_for = n_ramp;
            end else if (pre_stopped || (timer == '0 && fb_stopped)) begin
              state <= STATE_START;
              timer <= TIMER_BITS'(START_CYCLES - 1);
              error_reg[ERROR_FEEDBACK] <= 1'b1;
              sel_reg <= 1'b0;
              ramp_end <= RAMP_STOPPED;
            end else if (ramp_done) begin
              judge = 1'b1;
              ramp_end <= RAMP_DONE;
            end else begin
              if (timer == '0) begin
                timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
                fb_start <= fb_count;
              end
              position <= position_next;
              residue <= residue_next;
              n_ramp <= n_step;
              if (position_round != retrim_n) begin
                retrim_start = 1'b1;
                retrim_for = position_round;
              end
            end
          end

          // reference back after a loss, relock in the kept band or start again if fb is dead
          STATE_RETURN: if (timer == '0) begin
            if (fb_window < 2) begin
              state <= STATE_START;
              timer <= TIMER_BITS'(START_CYCLES - 1);
              error_reg[ERROR_FEEDBACK] <= 1'b1;
            end else if (!ref_lost_sync) begin
              state <= STATE_ACQUIRE;
              timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
              hold_reg <= 1'b0;
              pfd_rst_reg <= 1'b0;
              fb_start <= fb_count;
              counting <= 1'b1;
              total <= '0;
              cleared <= 1'b0;
              lock_windows <= '0;
              acquire_windows <= '0;
            end
          end

          // calibration failed, last good band and trim with vc parked at the middle tap
          STATE_FAIL: begin
            div_rstb_reg <= 1'b1;
            band_reg <= last_good_band;
            trim_reg <= last_good_trim;
            preset_reg <= 1'b1;
            psel_reg <= MIDDLE_TAP;
            hold_reg <= 1'b1;
            sel_reg <= 1'b0;
            lock_reg <= 1'b0;
          end

          default: begin
            state <= STATE_START;
            timer <= TIMER_BITS'(START_CYCLES - 1);
          end
        endcase
      end

      // lock judged again after a ramp, the tile kept on clk_pll
      if (judge) begin
        state <= STATE_ACQUIRE;
        timer <= TIMER_BITS'(FB_FILL_CYCLES - 1);
        counting <= 1'b0;
        total <= '0;
        cleared <= 1'b0;
        lock_windows <= '0;
        acquire_windows <= '0;
      end

      // trim for each N of a ramp, from the band's counts
      if (retrim_start) begin
        retrim <= 1'b1;
        retrim_n <= retrim_for;
        trim_index <= '0;
        best_error <= '1;
      end else if (retrim && !trim_index[4]) begin
        trim_index <= trim_index + 1'b1;
        if (gain_error < best_error) begin
          best_error <= gain_error;
          best_trim <= trim_index[3:0];
        end
      end else if (retrim) begin
        retrim <= 1'b0;
        if (!trim_override_on) trim_reg <= best_trim;
      end

      // a warm relock that found no lock in the acquire budget clears its entry
      if (warm_failed) begin
        warm_valid[stored_index] <= 1'b0;
        warm_miss <= 1'b1;
      end

      // relock with the tile on the reference, warm from a stored entry of the written N, or cold
      if (relock) begin
        if (warm_start) begin
          state <= STATE_TAP_MOVE;
          timer <= TIMER_BITS'(2 * DITHER_CYCLES);
          band_reg <= warm_band[warm_index];
          count_low <= warm_low[warm_index];
          count_high <= warm_high[warm_index];
          psel_reg <= tap_override_on ? tap_override : warm_tap[warm_index];
          dither <= (warm_high[warm_index] - warm_low[warm_index]) >> 1;
          div_rstb_reg <= 1'b0;
          trim_index <= '0;
          best_error <= '1;
          warm_used <= 1'b1;
          warm_miss <= 1'b0;
          warm_acquire <= 1'b1;
        end else begin
          if (band_override_on) state <= STATE_LOW_MOVE;
          else state <= STATE_SEARCH_MOVE;
          timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
          band_reg <= band_override_on ? band_override : 3'b011;
          search_band <= '0;
          search_bit <= 2'd2;
          psel_reg <= band_override_on ? LOW_TAP : MIDDLE_TAP;
          div_rstb_reg <= 1'b1;
          warm_used <= 1'b0;
          warm_acquire <= 1'b0;
        end
        if (state == STATE_SLEW) ramp_end <= RAMP_RELOCK;
        fresh <= 1'b0;
        retrim <= 1'b0;
        preset_reg <= 1'b1;
        hold_reg <= 1'b1;
        pfd_rst_reg <= 1'b1;
        sel_reg <= 1'b0;
        lock_reg <= 1'b0;
        error_reg[ERROR_BAND] <= 1'b0;
        error_reg[ERROR_GAIN] <= 1'b0;
      end

      if (wr_en && addr == REG_WARM) warm_valid <= '0;
    end
  end

  // clk_pll escape
  // it clears the clk_pll side of the clock mux, whose handshake needs clk_pll's own edges to let
  // go. it is released once clk_pre moves again with sel low, when that side is already idle.
  always_ff @(posedge clk_ref or negedge ref_rstb) begin
    if (!ref_rstb) begin
      pre_last <= '0;
      pre_quiet <= '0;
      escape_reg <= 1'b0;
    end else begin
      pre_last <= pre_count[3:0];
      if (pre_moved) pre_quiet <= '0;
      else if (!pre_stopped) pre_quiet <= pre_quiet + 1'b1;
      if (pre_stopped) escape_reg <= 1'b1;
      else if (pre_moved && !sel_reg) escape_reg <= 1'b0;
    end
  end

  // outputs

  assign en = en_reg;
  assign ff_en = ff_enable;
  assign hold = hold_reg | ref_lost;
  assign preset = preset_reg;
  assign psel = psel_reg;
  assign band = band_reg;
  assign trim = trim_reg;
  assign n = n_out;
  assign div_rstb = div_rstb_reg;
  assign pfd_rst = pfd_rst_reg;
  assign sel = sel_reg;
  assign lock = lock_reg;
  assign mux_escape = escape_reg;
  // the mux leaves reset with the reference domain, so clk_tile carries the reference from the start step
  assign mux_rstb = ref_rstb;
  assign errors = error_reg;

  // the bus is read on clk_ref, so STATUS takes the synchronised copy of the fb-domain flag
  logic status_hold;
  logic [7:0] table_read;

  assign status_hold = hold_reg | ref_lost_sync;

  assign table_read = trim_table[addr[3:0]];

  always_comb begin
    rdata = '0;
    case (addr)
      REG_N: rdata[3:0] = n_reg;
      REG_MODE: rdata[MODE_BITS-1:0] = mode;
      REG_OVERRIDE: rdata[9:0] = {tap_override, trim_override, 1'b0, band_override};
      REG_STATUS: rdata = {trim_reg, 1'b0, band_reg, state, escape_reg, status_hold, sel_reg, lock_reg};
      REG_ERROR: rdata[ERROR_BITS-1:0] = error_reg;
      REG_COUNT_LOW: rdata[COUNT_BITS-1:0] = count_low;
      REG_COUNT_HIGH: rdata[COUNT_BITS-1:0] = count_high;
      REG_LAST_GOOD: rdata[7:0] = {last_good_trim, 1'b0, last_good_band};
      REG_SLEW_RATE: rdata[7:0] = slew_rate;
      REG_SUPPLY: rdata[SUPPLY_BITS-1:0] = supply;
      REG_WARM: rdata[N_MAX:N_MIN] = warm_valid;
      REG_RETARGET: rdata[11:0] = {n_out, 1'b0, ramp_end, 1'b0, warm_miss, warm_used, state == STATE_SLEW};
      default: if (addr >= REG_TRIM_TABLE) rdata[7:0] = table_read;
    endcase
  end

endmodule
