`timescale 1ns / 1ps

package clorail_ctrl_pkg;

  // sequencer timing, in reference cycles of 20 ns
  localparam int START_CYCLES = 48;
  localparam int DIVIDER_RESET_CYCLES = 4;
  localparam int SETTLE_CYCLES = 18;
  localparam int DITHER_CYCLES = 10;
  localparam int WINDOW_CYCLES = 32;
  localparam int RETURN_CYCLES = 8;
  localparam int TIMER_BITS = 6;

  // counters
  localparam int PRESCALE = 4;
  localparam int COUNT_BITS = 10;
  localparam int FB_COUNT_BITS = 8;
  localparam int TOTAL_BITS = 2;
  localparam int TARGET_PER_N = WINDOW_CYCLES / PRESCALE;

  // preset taps, evenly spaced, so the lock voltage is placed by linear steps between them
  localparam logic [1:0] LOW_TAP = 2'd0;
  localparam logic [1:0] MIDDLE_TAP = 2'd1;
  localparam logic [1:0] HIGH_TAP = 2'd3;

  // lock detection
  localparam int LOCK_TOTAL = 2;
  localparam int LOCK_HOLD_WINDOWS = 4;
  localparam int ACQUIRE_WINDOWS = 16;
  localparam int FB_FILL_CYCLES = 4;

  // loss of reference, in fb samples of a count of the reference's falling edges
  // the count wraps at 16, so fb down to 3.3 MHz sees every change. 8 quiet samples let fb run up to
  // 340 MHz without a trip, and while lock is asserted, with fb at the reference, 4 hold the pump.
  localparam int REF_COUNT_BITS = 4;
  localparam int REF_QUIET_SEARCH = 8;
  localparam int REF_QUIET_LOCK = 4;
  localparam int QUIET_BITS = 3;

  // clk_pll escape, after this many reference cycles with no clk_pre edge
  localparam int PRE_QUIET_CYCLES = 8;

  // puts Icp R Kvco/N on 17 uA times 6.5 kOhm times 1.4 GHz/V over 12, with the trim in 1/64 of
  // the pump's code-8 current (12.67 uA into 6.51 kOhm at typ) and Kvco in clk_pre counts between
  // the end taps (0.238 vdd) in one window
  localparam int GAIN_TARGET = 457;
  localparam int GAIN_TOLERANCE_NUM = 3;
  localparam int GAIN_TOLERANCE_DEN = 20;

  // pump current of each trim code in 1/64 of code 8, code 15 first, from the pump's schematic
  // at typ; slow and fast differ by half a unit at most
  localparam logic [127:0] TRIM_TABLE_RESET = {
    8'd94, 8'd89, 8'd85, 8'd81, 8'd77, 8'd73, 8'd68, 8'd64,
    8'd60, 8'd55, 8'd51, 8'd47, 8'd43, 8'd38, 8'd34, 8'd30
  };

  localparam logic [3:0] N_RESET = 4'd12;
  localparam int N_MIN = 6;
  localparam int N_MAX = 12;
  localparam logic [2:0] BAND_RESET = 3'd3;
  localparam logic [3:0] TRIM_RESET = 4'd8;
  localparam int MODE_BITS = 5;
  localparam int WARM_ENTRIES = N_MAX - N_MIN + 1;

  // slew, the divide ratio in 1/256 of one N
  localparam int FRACTION_BITS = 8;
  localparam int POSITION_BITS = 4 + FRACTION_BITS;
  localparam logic [7:0] SLEW_RATE_RESET = 8'd255;

  // a slew target must lie between these fractions of the span from tap 0 to tap 3 (0.432 to 0.670
  // of vdd), rounded inwards, which stay inside the control window of 0.55 to 0.75 V at every supply
  // of the range in SUPPLY. the low end is set by the range's lowest supply and the high end by its
  // highest. code 0, unknown, takes the whole range of 1.14 to 1.26 V.
  localparam int WINDOW_LOW_256 = 55;
  localparam int WINDOW_HIGH_256 = 175;
  localparam int WINDOW_LOW_256_SUPPLY_1 = 55;
  localparam int WINDOW_HIGH_256_SUPPLY_1 = 218;
  localparam int WINDOW_LOW_256_SUPPLY_2 = 37;
  localparam int WINDOW_HIGH_256_SUPPLY_2 = 196;
  localparam int WINDOW_LOW_256_SUPPLY_3 = 21;
  localparam int WINDOW_HIGH_256_SUPPLY_3 = 175;

  // supply range, 1 for 1.14 to 1.18 V, 2 for 1.18 to 1.22 V and 3 for 1.22 to 1.26 V
  localparam int SUPPLY_BITS = 2;
  localparam logic [SUPPLY_BITS-1:0] SUPPLY_RESET = 2'd0;

  // register map
  localparam logic [4:0] REG_N = 5'h00;
  localparam logic [4:0] REG_MODE = 5'h01;
  localparam logic [4:0] REG_OVERRIDE = 5'h02;
  localparam logic [4:0] REG_STATUS = 5'h03;
  localparam logic [4:0] REG_ERROR = 5'h04;
  localparam logic [4:0] REG_COUNT_LOW = 5'h05;
  localparam logic [4:0] REG_COUNT_HIGH = 5'h06;
  localparam logic [4:0] REG_LAST_GOOD = 5'h07;
  localparam logic [4:0] REG_SLEW_RATE = 5'h08;
  localparam logic [4:0] REG_WARM = 5'h09;
  localparam logic [4:0] REG_RETARGET = 5'h0A;
  localparam logic [4:0] REG_SUPPLY = 5'h0B;
  localparam logic [4:0] REG_TRIM_TABLE = 5'h10;

  // error flags
  localparam int ERROR_BAND = 0;
  localparam int ERROR_GAIN = 1;
  localparam int ERROR_LOCK = 2;
  localparam int ERROR_REFERENCE = 3;
  localparam int ERROR_FEEDBACK = 4;
  localparam int ERROR_N = 5;
  localparam int ERROR_BITS = 6;

  // how the last ramp ended
  localparam logic [2:0] RAMP_NONE = 3'd0;
  localparam logic [2:0] RAMP_DONE = 3'd1;
  localparam logic [2:0] RAMP_RETARGET = 3'd2;
  localparam logic [2:0] RAMP_RELOCK = 3'd3;
  localparam logic [2:0] RAMP_REFERENCE = 3'd4;
  localparam logic [2:0] RAMP_MODE = 3'd5;
  localparam logic [2:0] RAMP_STOPPED = 3'd6;

  // fastest ramp at each N, in 1/256 of one N a reference cycle
  // with the pump's product held, wn^2 = Icp Kvco/(N C1) is at least 1.6e13 /s^2 on the logic
  // bench's plants, the worst being slow with the pump at 0.85 of typ, C1 at 88 pF and the trim 15%
  // off at an end code, and the model's corners, with at least 3 MHz of bandwidth, have more. a ramp
  // of r N a cycle makes fb lag by r fref^2/(N wn^2) of a reference period, with no overshoot since
  // zeta is above 1, and the modulator moves fb by up to half a ring cycle, 1/(2N) of a period. the
  // sum stays under a quarter period for r up to (N/4 - 1/2) wn^2/fref^2, which is 1.64/256 at
  // N = 6 and 4.1/256 at N = 12.
  function automatic logic [7:0] slew_limit(input logic [3:0] n_floor);
    case (n_floor)
      4'd7, 4'd8, 4'd9: return 8'd2;
      4'd10, 4'd11: return 8'd3;
      4'd12: return 8'd4;
      default: return 8'd1;
    endcase
  endfunction

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  typedef enum logic [3:0] {
    STATE_IDLE = 4'd0,
    STATE_START = 4'd1,
    STATE_SEARCH_MOVE = 4'd2,
    STATE_SEARCH_COUNT = 4'd3,
    STATE_LOW_MOVE = 4'd4,
    STATE_LOW_COUNT = 4'd5,
    STATE_HIGH_MOVE = 4'd6,
    STATE_HIGH_COUNT = 4'd7,
    STATE_TAP_MOVE = 4'd8,
    STATE_ACQUIRE = 4'd9,
    STATE_RUN = 4'd10,
    STATE_RETURN = 4'd11,
    STATE_FAIL = 4'd12,
    STATE_SLEW = 4'd13
  } state_t;

endpackage
