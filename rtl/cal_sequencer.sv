`timescale 1ns / 1ps

module cal_sequencer (
    input  logic        ck1g,
    input  logic        rst_n,

    input  logic        start,
    input  logic        autostart,
    input  logic        bypass,
    input  logic [10:0] zcal_target,
    input  logic [5:0]  zpu_init,
    input  logic [5:0]  zpd_init,
    input  logic [8:0]  span,
    input  logic [9:0]  pad_low,
    input  logic [9:0]  pad_high,
    input  logic [9:0]  swing_low,
    input  logic [9:0]  swing_high,
    input  logic [9:0]  mid_low,
    input  logic [9:0]  mid_high,
    input  logic [4:0][15:0] timeout,
    input  logic [9:0]  repeats,

    // decision engine
    output logic        run,
    output logic        req,
    output logic [1:0]  req_mode,
    output logic [3:0]  req_sel,
    output logic        req_swap,
    output logic [1:0]  req_level,
    output logic [9:0]  req_ladder,
    input  logic        done,
    input  logic        above,
    input  logic [9:0]  search_a,
    input  logic [9:0]  search_b,
    input  logic        ckcal_rise,
    input  logic        decision,

    // codes and results
    output logic [2:0]  state,
    output logic [2:0]  cause,
    output logic [2:0]  fail_state,
    output logic        compression,
    output logic        outer_rail,
    output logic        inner_rail,
    output logic        rlm_low,
    output logic [5:0]  zpu,
    output logic [5:0]  zpd,
    output logic [5:0]  trim_inner,
    output logic [5:0]  trim_outer,
    output logic [10:0] node_a,
    output logic [11:0] offset_a,
    output logic [11:0] offset_b,
    output logic [7:0][14:0] pad_level,
    output logic [7:0][15:0] pad_offset,
    output logic [3:0][10:0] outer_level,
    output logic [31:0] decisions
);

    localparam logic [2:0] RESET = 3'd0, ZCAL_PU = 3'd1, ZCAL_PD = 3'd2, LEVELS = 3'd3,
        TRIM_OUTER = 3'd4, TRIM_INNER = 3'd5, READY = 3'd6, FAIL = 3'd7;

    localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_TIMEOUT = 3'd1, CAUSE_RAIL = 3'd2,
        CAUSE_COMPARATOR = 3'd3, CAUSE_LOAD = 3'd4, CAUSE_LEVELS = 3'd5;

    localparam logic [1:0] DECIDE = 2'd0, SEARCH = 2'd1, MEASURE = 2'd2;

    localparam logic [3:0] SEL_A = 4'b0001, SEL_B = 4'b0010, SEL_P = 4'b0100, SEL_N = 4'b1000;

    // slopes in Q8, clamped to +-1.5; a slope counts only when the node moved at least 8 codes and the
    // offset at least 3 codes between its two measurements, because comparator noise alone moves a
    // measured offset by about a code (half codes below)
    localparam logic signed [10:0] SLOPE_MAX = 11'sd384;
    localparam logic [11:0] SLOPE_MIN_NODE = 12'd16;
    localparam logic [12:0] SLOPE_MIN_OFFSET = 13'd6;

    // the outer code stays neutral within one code (eighths); the inner code, set only once the outer
    // one has reached its rail, is the nearer code of what is left
    localparam logic [9:0] HOLD_OUTER = 10'd8, HOLD_INNER = 10'd4;

    // code step of node A assumed when the first search ended too near the initial code to measure it
    // (half codes a code, as a shift)
    localparam int STEP_SHIFT = 3;

    typedef enum logic [4:0] {
        S_WAIT, S_MEAS_A, S_CODE_TRIAL, S_REFINE, S_AIM, S_SHIFT, S_SLOPE, S_NEAR_LOW, S_NEAR_HIGH,
        S_CODE_END, S_PD_TARGET, S_LEVEL, S_LEVEL_SWAP, S_LEVEL_CHECK, S_GAIN, S_GAIN_SLOPE, S_PAD_BIAS,
        S_OUTER_CODE, S_INNER_CODE, S_OUTER_AGAIN, S_CHECK, S_CHECK_BIAS, S_CHECK_END,
        S_SETTLE, S_IDLE
    } step_t;

    step_t       step, settle_next;

    // a search's codes, or in LEVELS' cross pairs the swap-0 search's code and the swap-1 search's
    logic [9:0]  first_search;
    wire         cross_pair = step == S_LEVEL_SWAP;
    wire  [9:0]  code_a = cross_pair ? first_search : search_a;
    wire  [9:0]  code_b = cross_pair ? search_a : search_b;
    logic        issued;
    logic [4:0]  wait_count;
    logic        go;

    // code search: 0 pull-up (node rises with the code), 1 pull-down (node falls)
    logic        falling;
    logic        refined;
    logic [3:0]  search_sel;
    logic [10:0] target;
    logic signed [11:0] offset;
    logic signed [11:0] plain_offset;
    logic [5:0]  result;
    logic [2:0]  bit_index;
    logic [13:0] error_low;

    // node A at the initial code (first), at the code the first search found (second), then first again
    // at the code whose node lies half an offset from the target, where the search's decisions sit
    logic [10:0] first_node, second_node;
    logic signed [11:0] first_offset, second_offset;
    logic signed [10:0] slope;
    logic [5:0]  first_code, aim_code;
    logic [11:0] trip_sum;

    // trim: each pad at the trim codes -16 and +16, the gains and the slope of each pad pair, all
    // summed over the gain repeats
    logic        outer, high;
    logic [1:0]  part;
    logic [2:0]  index;
    logic [1:0]  pair;
    logic [3:0]  repeat_count;
    logic [2:0]  calc;
    logic [12:0] acc_node;
    logic signed [13:0] acc_offset;
    logic [3:0][12:0] low_node;
    logic [3:0][13:0] low_offset;
    logic [3:0][13:0] delta_node;
    logic [3:0][14:0] delta_offset;
    logic signed [15:0] inner_gain, outer_gain;
    logic [3:0][10:0] pad_slope;
    logic signed [19:0] rest_error;

    // LEVELS' cross pairs: after a pad's first measurement, its swap-0 search runs at trim code +cross
    // and its swap-1 search at -cross, which moves the pad by about its offset between them, so that
    // both searches decide at one common mode and the offset's change with common mode drops out
    logic signed [5:0] cross_code;
    logic [7:0][9:0]  pad_cross;
    logic [3:0][14:0] pad_move;
    logic signed [17:0] offset_rest;

    // repeat counts as powers of two: each inner and outer pad in LEVELS, each pad at the inner and
    // at the outer trim's rails
    wire [2:0] inner_shift = repeats[2:0];
    wire [2:0] outer_shift = repeats[5:3];
    wire [1:0] inner_gain_shift = repeats[7:6];
    wire [1:0] outer_gain_shift = repeats[9:8];
    wire [1:0] gain_shift = outer ? outer_gain_shift : inner_gain_shift;

    // levels measured again after trim, P - N in half codes
    logic [3:0][11:0] check_level;

    // sequential multiply and divide
    logic        arith_start, arith_divide, arith_wait;
    logic signed [23:0] arith_a;
    logic signed [15:0] arith_b;
    logic        arith_busy, arith_done;
    logic signed [25:0] arith_result;

    cal_arith u_arith (
        .ck1g(ck1g), .rst_n(rst_n), .start(arith_start), .divide(arith_divide), .a(arith_a), .b(arith_b),
        .busy(arith_busy), .done(arith_done), .result(arith_result)
    );

    // time-outs
    logic [2:0]  state_seen;
    logic [15:0] state_cycles;

    // measurement of a node: both swaps
    wire signed [11:0] meas_offset = $signed({2'b0, code_a}) - $signed({2'b0, code_b});
    wire        [10:0] meas_node   = {1'b0, code_a} + {1'b0, code_b} + 11'd1;
    wire        [11:0] meas_offset_abs = meas_offset[11] ? 12'(-meas_offset) : meas_offset;
    wire meas_span_bad = meas_offset_abs > {2'b0, span, 1'b0};
    wire meas_rail     = code_a == 10'd0 || code_a == 10'd1023 || code_b == 10'd0 || code_b == 10'd1023;
    wire meas_window   = meas_node < {pad_low, 1'b0} || meas_node > {pad_high, 1'b0};
    wire plain_rail    = code_a == 10'd0 || code_a == 10'd1023;

    // cal_search's result is registered with what is derived from it, and the steps below act on it one
    // cycle after done, so no path runs from the codes through the arithmetic into the step
    logic        done_q, above_q;
    logic signed [11:0] meas_offset_q;
    logic        [11:0] meas_offset_abs_q;
    logic        [10:0] meas_node_q;
    logic        meas_span_bad_q, meas_rail_q, meas_window_q, plain_rail_q;
    logic        [13:0] plain_error_q;
    logic        swing_bad_q, mid_bad_q;
    logic        rlm_ok_q;
    logic signed [17:0] inner_span_q, outer_span_q;
    logic signed [19:0] outer_error_q;

    // plain search: node = 2k + 1 - offset, in half codes
    wire signed [13:0] plain_node  = $signed({3'b0, code_a, 1'b1}) - plain_offset;
    wire signed [14:0] plain_delta = plain_node - $signed({4'b0, target});
    wire        [13:0] plain_error = plain_delta[14] ? 14'(-plain_delta) : 14'(plain_delta);

    // decision against the ladder set to target + offset
    wire signed [13:0] decide_sum    = $signed({3'b0, target}) + offset + 14'sd1;
    wire        [9:0]  decide_ladder = decide_sum[13] ? 10'd0 :
                                       (decide_sum[12:1] > 12'd1023) ? 10'd1023 : decide_sum[10:1];

    wire [5:0] trial = result | (6'd1 << bit_index);

    // the pull-up's decisions and plain searches sit half an offset from the target, at
    // target + offset / 2: aim a measurement there, stepping codes by the node's measured change
    wire signed [11:0] node_move   = $signed({1'b0, second_node}) - $signed({1'b0, first_node});
    wire signed [12:0] offset_move = 13'(second_offset) - 13'(first_offset);
    wire        [11:0] node_move_abs   = node_move[11] ? 12'(-node_move) : node_move;
    wire        [12:0] offset_move_abs = offset_move[12] ? 13'(-offset_move) : offset_move;
    wire no_slope = node_move_abs < SLOPE_MIN_NODE || offset_move_abs < SLOPE_MIN_OFFSET;
    wire signed [6:0]  second_code_move = $signed({1'b0, result}) - $signed({1'b0, first_code});
    wire no_step  = node_move_abs < SLOPE_MIN_NODE || second_code_move == 7'sd0;
    wire signed [13:0] aim = $signed({3'b0, target}) + 14'(second_offset >>> 1) - $signed({3'b0, second_node});

    // twice the codes to the aimed node, rounded away from zero to whole codes
    wire signed [25:0] aim_twice = no_step ? 26'(aim >>> (STEP_SHIFT - 1)) : arith_result;
    wire        [25:0] aim_abs   = aim_twice[25] ? 26'(-aim_twice) : aim_twice;
    // the magnitude is registered before the rounding and the sum, because the whole chain missed
    // 1 GHz at the cells' slow corner
    // a pad measurement fails on the comparator's span first, then on a rail or the pad window
    wire               pad_bad   = meas_span_bad_q || meas_rail_q || meas_window_q;
    wire        [2:0]  pad_cause = meas_span_bad_q ? CAUSE_COMPARATOR : CAUSE_LOAD;
    logic       [25:0] aim_abs_q;
    logic              aim_negative_q;
    wire        [6:0]  aim_steps = (aim_abs_q > 26'd126) ? 7'd63 : 7'((aim_abs_q + 26'd1) >> 1);
    wire signed [7:0]  aim_sum   = aim_negative_q ? $signed({2'b0, result}) - $signed({1'b0, aim_steps})
                                                  : $signed({2'b0, result}) + $signed({1'b0, aim_steps});
    wire        [5:0]  aim_clamped = aim_sum < 8'sd0 ? 6'd0 : aim_sum > 8'sd63 ? 6'd63 : aim_sum[5:0];

    // what is left between the aimed node and target + offset / 2, times the slope between the aimed
    // and the found code's measurements
    wire signed [13:0] lever = $signed({3'b0, target}) + 14'(first_offset >>> 1) - $signed({3'b0, first_node});

    // products of a Q8 slope, rounded: by 256 for an offset, by 512 for half an offset
    wire signed [17:0] shift_full = 18'((arith_result + 26'sd128) >>> 8);
    wire signed [16:0] shift_half = 17'((arith_result + 26'sd256) >>> 9);
    wire signed [10:0] slope_clamped = (arith_result > 26'(SLOPE_MAX)) ? SLOPE_MAX
                                     : (arith_result < -(26'(SLOPE_MAX))) ? -SLOPE_MAX : 11'(arith_result);
    wire signed [12:0] offset_full = 13'(first_offset) + 13'(shift_full);
    wire signed [11:0] offset_sat  = (offset_full > 13'sd2047) ? 12'sd2047
                                   : (offset_full < -13'sd2047) ? -12'sd2047 : 12'(offset_full);

    // pads: index = {level, side}, level 0..3 for -3, -1, +1, +3, side 0 P, 1 N; the four parts of a
    // span are P+, N+, N-, P- (signs + - + -) of the outer or the inner levels
    wire [2:0] trim_slot  = outer ? {~part[1], ~part[1], part[0] ^ part[1]}
                                  : {~part[1],  part[1], part[0] ^ part[1]};
    wire [2:0] level_slot = (step == S_LEVEL || step == S_LEVEL_SWAP || step == S_CHECK) ? index : trim_slot;
    wire [3:0] level_sel  = level_slot[0] ? SEL_N : SEL_P;

    // load window on pad P: swing and midpoint of its outer levels (32nds of a code)
    wire signed [15:0] swing_p = $signed({1'b0, pad_level[6]}) - $signed({1'b0, pad_level[0]});
    wire        [15:0] mid2_p  = {1'b0, pad_level[6]} + {1'b0, pad_level[0]};
    wire swing_bad = swing_p < $signed({1'b0, swing_low, 5'b0}) || swing_p > $signed({1'b0, swing_high, 5'b0});
    wire mid_bad   = mid2_p < {mid_low, 6'b0} || mid2_p > {mid_high, 6'b0};

    // the spans the trims compare, from the neutral levels (32nds of a code) once their bias is taken off
    wire signed [17:0] inner_span = $signed({3'b0, pad_level[4]}) - $signed({3'b0, pad_level[5]})
                                  - $signed({3'b0, pad_level[2]}) + $signed({3'b0, pad_level[3]});
    wire signed [17:0] outer_span = $signed({3'b0, pad_level[6]}) - $signed({3'b0, pad_level[7]})
                                  - $signed({3'b0, pad_level[0]}) + $signed({3'b0, pad_level[1]});
    wire signed [17:0] level_fixed = $signed({3'b0, pad_level[index]}) - 18'(shift_half);
    wire        [14:0] level_fixed_sat = level_fixed < 18'sd0 ? 15'd0 : level_fixed > 18'sd32767 ? 15'd32767
                                       : level_fixed[14:0];
    wire signed [19:0] inner_span_3 = 20'(inner_span_q) + 20'(inner_span_q) + 20'(inner_span_q);
    wire signed [19:0] outer_error = 20'(outer_span_q) - inner_span_3;

    // error to trim code: a gain is the sum over the gain repeats of its span's change over 32 codes
    // (half codes), so a code in eighths is -16 repeats error / gain; the error is clamped where the
    // code would pass its rail anyway
    wire signed [19:0] trim_error  = outer ? outer_error_q : rest_error;
    wire signed [19:0] error_sat   = (trim_error > 20'sd131071) ? 20'sd131071
                                   : (trim_error < -20'sd131071) ? -20'sd131071 : trim_error;
    wire signed [23:0] error_scaled = 24'(error_sat) <<< (3'd4 + {1'b0, gain_shift});
    logic signed [23:0] error_scaled_q;
    logic signed [25:0] inner_move_q;
    wire signed [17:0] gain_3_sum  = 18'(inner_gain) + 18'(inner_gain) + 18'(inner_gain);
    wire signed [15:0] gain_3      = (gain_3_sum > 18'sd16383) ? 16'sd16383 : 16'(gain_3_sum);
    wire signed [15:0] outer_gain_sat = (outer_gain > 16'sd16383) ? 16'sd16383 : outer_gain;
    wire        [9:0]  code_eighths = arith_result[25] ? 10'(-arith_result) : 10'(arith_result);
    wire               code_up      = arith_result[25];
    wire        [7:0]  code_round   = 8'((11'(code_eighths) + 11'd4) >> 3);
    wire               code_rail    = code_round >= 8'd16 && code_eighths >= (outer ? HOLD_OUTER : HOLD_INNER);
    wire        [5:0]  code_mag     = (code_eighths < (outer ? HOLD_OUTER : HOLD_INNER)) ? 6'd0
                                    : code_rail ? 6'd16 : code_round[5:0];
    wire        [5:0]  code_signed  = code_up ? code_mag : 6'(-code_mag);

    // what the inner code is left with once the outer one is at its rail: a rail code moves the error
    // by 16 x gain / 2 per repeat (32nds)
    wire signed [15:0] outer_gain_one = outer_gain >>> gain_shift;
    wire signed [19:0] rail_move = 20'(outer_gain_one) <<< 3;
    // the outer code again, less what the inner code moves: 16 repeats (error - 3 inner x gain / 2
    // per repeat) = error_scaled - 24 repeats inner x inner gain per repeat
    wire signed [25:0] inner_move = ((arith_result <<< 4) + (arith_result <<< 3)) <<< outer_gain_shift;
    wire signed [25:0] again_sum  = 26'(error_scaled_q) - inner_move_q;
    wire signed [23:0] again_sat  = (again_sum > 26'sd8388607) ? 24'sd8388607
                                  : (again_sum < -26'sd8388607) ? -24'sd8388607 : 24'(again_sum);

    wire signed [15:0] gain_sum = 16'(16'($signed(delta_node[0])) - 16'($signed(delta_node[1])))
                                + 16'(16'($signed(delta_node[2])) - 16'($signed(delta_node[3])));

    // pad measured at -16 and +16 over the repeats: the second sum minus the first. Parts p and p + 2
    // (P+ and N-, N+ and P-) sit at one voltage, so their changes are pooled into one slope
    wire        [12:0] sum_node    = acc_node + {2'b0, meas_node_q};
    wire signed [13:0] sum_offset  = acc_offset + 14'(meas_offset_q);
    wire signed [13:0] gain_node   = $signed({1'b0, sum_node}) - $signed({1'b0, low_node[part]});
    wire signed [14:0] gain_offset = 15'(sum_offset) - 15'($signed(low_offset[part]));
    wire [3:0] gain_last = 4'((3'd1 << gain_shift) - 3'd1);
    wire [1:0] part_twin = part + 2'd2;

    // the slope and the move of parts p and p + 2 are one: pad i shares them with pad 7 - i
    wire [1:0] trim_pair  = {trim_slot[1] ^ trim_slot[2], trim_slot[0] ^ trim_slot[2]};
    wire [1:0] index_pair = {index[1] ^ index[2], index[0] ^ index[2]};
    wire signed [14:0] slope_node   = 15'($signed(delta_node[part])) + 15'($signed(delta_node[part_twin]));
    wire signed [15:0] slope_offset = 16'($signed(delta_offset[part])) + 16'($signed(delta_offset[part_twin]));
    wire        [14:0] slope_node_abs   = slope_node[14] ? 15'(-slope_node) : slope_node;
    wire        [15:0] slope_offset_abs = slope_offset[15] ? 16'(-slope_offset) : slope_offset;
    wire pad_no_slope = slope_node_abs < (15'(SLOPE_MIN_NODE) << gain_shift)
                     || slope_offset_abs < (16'(SLOPE_MIN_OFFSET) << gain_shift);

    // RLM of the levels measured after trim, two cycles after the last of them
    cal_level_check u_check (.ck1g(ck1g), .rst_n(rst_n), .level(check_level), .ok(rlm_ok_q));

    // pad levels and offsets in 32nds of a code: each pad's measurements summed, times 16 over their
    // count. The outer error takes the inner span three times over, so the inner pads are measured
    // more often than the outer ones
    wire        inner_pad   = index[2] ^ index[1];
    wire [2:0]  level_shift = inner_pad ? inner_shift : outer_shift;
    wire [3:0]  level_last  = 4'((5'd1 << level_shift) - 5'd1);
    wire [14:0] level_acc   = (repeat_count == 4'd0) ? 15'd0 : pad_level[index];
    wire signed [15:0] offset_acc = (repeat_count == 4'd0) ? 16'sd0 : $signed(pad_offset[index]);
    wire [14:0] level_add   = 15'({meas_node_q, 4'b0} >> level_shift);
    wire signed [15:0] offset_add = $signed({meas_offset_q, 4'b0}) >>> level_shift;
    wire signed [9:0]  cross_acc  = (repeat_count == 4'd0) ? 10'sd0 : $signed(pad_cross[index]);
    wire signed [9:0]  cross_add  = (repeat_count == 4'd0) ? 10'sd0 : $signed({cross_code, 4'b0}) >>> level_shift;

    // the cross code: half the offset in ladder codes, taken as one ladder code a trim code, signed so
    // that the swap-0 search's pad moves against the offset (P+1, N-1, P+3 and N-3 rise with their code)
    wire        pad_rises   = index[2] ^ index[0];
    wire [11:0] cross_wide  = (meas_offset_abs_q + 12'd2) >> 2;
    wire [4:0]  cross_mag   = (cross_wide > 12'd16) ? 5'd16 : cross_wide[4:0];
    wire signed [5:0] cross_next = ((meas_offset_q > 12'sd0) != pad_rises) ? $signed({1'b0, cross_mag})
                                                                       : -$signed({1'b0, cross_mag});
    wire signed [5:0] cross_now  = (step == S_LEVEL_SWAP) ? -cross_code : cross_code;

    // what is left of twice the spread of the searches' common modes: the summed offset plus the pad's
    // move between the cross codes, a pad's move a code being its pair's change over 32 codes, summed
    // over the repeats, / 128 repeats
    wire        pad_inner    = index[2] ^ index[1];
    wire [1:0]  move_shift   = pad_inner ? inner_gain_shift : outer_gain_shift;
    wire signed [25:0] move_round = (arith_result + (26'sd32 <<< move_shift)) >>> (3'd6 + {1'b0, move_shift});
    wire signed [17:0] rest_sum   = 18'($signed(pad_offset[index])) + 18'(move_round);
    wire signed [17:0] rest_sat   = (rest_sum > 18'sd32767) ? 18'sd32767 : (rest_sum < -18'sd32767) ? -18'sd32767
                                  : rest_sum;

    // a node measured in a trim step, less slope times half its offset (half codes)
    wire signed [12:0] node_fixed = $signed({2'b0, meas_node_q}) - 13'(shift_half);

    wire calibrating = state != RESET && state != READY && state != FAIL;
    logic [15:0] state_timeout;

    always_comb
        case (state)
            ZCAL_PU:    state_timeout = timeout[0];
            ZCAL_PD:    state_timeout = timeout[1];
            LEVELS:     state_timeout = timeout[2];
            TRIM_OUTER: state_timeout = timeout[3];
            TRIM_INNER: state_timeout = timeout[4];
            default:    state_timeout = 16'hffff;
        endcase

    // the count restarts one cycle after a change of state, so that cycle compares nothing: the last
    // state's count would otherwise meet the next state's time-out
    wire timed_out = calibrating && state == state_seen && state_cycles >= state_timeout;
    assign run = calibrating;

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            state_seen   <= RESET;
            state_cycles <= '0;
        end else begin
            state_seen <= state;
            if (state != state_seen) state_cycles <= '0;
            else if (ckcal_rise && state_cycles != 16'hffff) state_cycles <= state_cycles + 16'd1;
        end

    // pipeline of the arithmetic: a trim code and the level check read spans two cycles old, so the
    // steps wait three cycles in S_SETTLE after the last write
    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            done_q             <= 1'b0;
            above_q            <= 1'b0;
            meas_offset_q      <= '0;
            meas_offset_abs_q  <= '0;
            meas_node_q        <= '0;
            meas_span_bad_q    <= 1'b0;
            meas_rail_q        <= 1'b0;
            meas_window_q      <= 1'b0;
            plain_rail_q       <= 1'b0;
            plain_error_q      <= '0;
            swing_bad_q        <= 1'b0;
            mid_bad_q          <= 1'b0;
            inner_span_q       <= '0;
            outer_span_q       <= '0;
            outer_error_q      <= '0;
            error_scaled_q     <= '0;
        end else begin
            done_q             <= done;
            above_q            <= above;
            meas_offset_q      <= meas_offset;
            meas_offset_abs_q  <= meas_offset_abs;
            meas_node_q        <= meas_node;
            meas_span_bad_q    <= meas_span_bad;
            meas_rail_q        <= meas_rail;
            meas_window_q      <= meas_window;
            plain_rail_q       <= plain_rail;
            plain_error_q      <= plain_error;
            swing_bad_q        <= swing_bad;
            mid_bad_q          <= mid_bad;
            inner_span_q       <= inner_span;
            outer_span_q       <= outer_span;
            outer_error_q      <= outer_error;
            error_scaled_q     <= error_scaled;
        end

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) decisions <= '0;
        else if (state == RESET) decisions <= '0;
        else if (decision) decisions <= decisions + 32'd1;

    // the working registers (cross codes, slopes and moves, gain sums, held results, the operands) have no
    // reset, because each is written before it is read and the kit's reset flop needs a tie cell and
    // two pins more
    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            state         <= RESET;
            step          <= S_WAIT;
            settle_next   <= S_WAIT;
            issued        <= 1'b0;
            wait_count    <= '0;
            go            <= 1'b0;
            cause         <= CAUSE_NONE;
            fail_state    <= RESET;
            compression   <= 1'b0;
            outer_rail    <= 1'b0;
            inner_rail    <= 1'b0;
            rlm_low       <= 1'b0;
            zpu           <= 6'd32;
            zpd           <= 6'd32;
            trim_inner    <= '0;
            trim_outer    <= '0;
            node_a        <= '0;
            offset_a      <= '0;
            offset_b      <= '0;
            pad_level     <= '0;
            pad_offset    <= '0;
            outer_level   <= '0;
            req           <= 1'b0;
            req_mode      <= DECIDE;
            req_sel       <= '0;
            req_swap      <= 1'b0;
            req_level     <= '0;
            req_ladder    <= '0;
            falling       <= 1'b0;
            refined       <= 1'b0;
            search_sel    <= '0;
            target        <= '0;
            offset        <= '0;
            plain_offset  <= '0;
            result        <= '0;
            bit_index     <= '0;
            first_node    <= '0;
            second_node   <= '0;
            first_offset  <= '0;
            second_offset <= '0;
            slope         <= '0;
            first_code    <= '0;
            aim_code      <= '0;
            aim_negative_q <= 1'b0;
            trip_sum      <= '0;
            outer         <= 1'b0;
            high          <= 1'b0;
            part          <= '0;
            index         <= '0;
            pair          <= '0;
            repeat_count  <= '0;
            calc          <= '0;
            rest_error    <= '0;
            cross_code         <= '0;
            inner_gain    <= '0;
            outer_gain    <= '0;
            check_level   <= '0;
            arith_start   <= 1'b0;
            arith_divide  <= 1'b0;
            arith_wait    <= 1'b0;
        end else begin
            req         <= 1'b0;
            arith_start <= 1'b0;

            if (start) begin
                state      <= RESET;
                step       <= S_WAIT;
                wait_count <= '0;
                issued     <= 1'b0;
                arith_wait <= 1'b0;
                go         <= 1'b1;
            end else if (timed_out) begin
                state      <= FAIL;
                cause      <= CAUSE_TIMEOUT;
                fail_state <= state;
                step       <= S_IDLE;
            end else if (state == RESET) begin
                // clear the results and settle before the first decision
                cause       <= CAUSE_NONE;
                compression <= 1'b0;
                outer_rail  <= 1'b0;
                inner_rail  <= 1'b0;
                rlm_low     <= 1'b0;
                zpu         <= zpu_init;
                zpd         <= zpd_init;
                trim_inner  <= '0;
                trim_outer  <= '0;
                issued      <= 1'b0;
                arith_wait  <= 1'b0;
                if (wait_count != 5'd31) begin
                    wait_count <= wait_count + 5'd1;
                end else if (autostart || go) begin
                    go    <= 1'b0;
                    if (bypass) begin
                        state <= READY;
                        step  <= S_IDLE;
                    end else begin
                        state <= ZCAL_PU;
                        step  <= S_MEAS_A;
                    end
                end
            end else if (calibrating) begin
                case (step)

                    // offset at node A's common mode, then the pull-up search
                    S_MEAS_A:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode <= MEASURE;
                            req_sel  <= SEL_A;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (meas_span_bad_q || meas_rail_q) begin
                                state      <= FAIL;
                                cause      <= meas_span_bad_q ? CAUSE_COMPARATOR : CAUSE_RAIL;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else begin
                                offset_a     <= meas_offset_q;
                                node_a       <= meas_node_q;
                                offset       <= meas_offset_q;
                                plain_offset <= meas_offset_q;
                                first_node   <= meas_node_q;
                                first_offset <= meas_offset_q;
                                first_code   <= zpu;
                                slope        <= '0;
                                target       <= zcal_target;
                                falling      <= 1'b0;
                                refined      <= 1'b0;
                                search_sel   <= SEL_A;
                                result       <= '0;
                                bit_index    <= 3'd5;
                                step         <= S_CODE_TRIAL;
                            end
                        end

                    // code search by plain decisions against target + offset
                    S_CODE_TRIAL:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode   <= DECIDE;
                            req_sel    <= search_sel;
                            req_swap   <= 1'b0;
                            req_ladder <= decide_ladder;
                            if (falling) zpd <= trial;
                            else          zpu <= trial;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (above_q == falling) result <= trial;
                            if (bit_index != 3'd0) bit_index <= bit_index - 3'd1;
                            else if (refined) step <= S_NEAR_LOW;
                            else step <= S_REFINE;
                        end

                    // the node again at the code found: for the pull-up the offset near the target and the
                    // node's change since the initial code, for the pull-down a check of the comparator
                    S_REFINE:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode <= MEASURE;
                            req_sel  <= search_sel;
                            if (falling) zpd <= result;
                            else         zpu <= result;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (meas_span_bad_q || meas_rail_q) begin
                                state      <= FAIL;
                                cause      <= meas_span_bad_q ? CAUSE_COMPARATOR : CAUSE_RAIL;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else if (falling) begin
                                offset_b <= meas_offset_q;
                                refined  <= 1'b1;
                                step     <= S_NEAR_LOW;
                            end else begin
                                offset_a      <= meas_offset_q;
                                second_node   <= meas_node_q;
                                second_offset <= meas_offset_q;
                                calc          <= '0;
                                step          <= S_AIM;
                            end
                        end

                    // codes to the aimed node: 2 aim (code moved) / (node moved), or aim over the
                    // assumed step
                    S_AIM:
                        if (arith_wait) begin
                            if (arith_done) begin
                                arith_wait <= 1'b0;
                                calc       <= calc + 3'd1;
                            end
                        end else begin
                            case (calc)
                                3'd0:
                                    if (no_step) begin
                                        calc <= 3'd2;
                                    end else begin
                                        {arith_start, arith_wait, arith_divide} <= 3'b110;
                                        arith_a <= 24'(aim);
                                        arith_b <= 16'(second_code_move) <<< 1;
                                    end
                                3'd1: begin
                                    {arith_start, arith_wait, arith_divide} <= 3'b111;
                                    arith_a <= 24'(arith_result);
                                    arith_b <= 16'(node_move);
                                end
                                3'd2: begin
                                    aim_abs_q      <= aim_abs;
                                    aim_negative_q <= aim_twice[25];
                                    calc           <= 3'd3;
                                end
                                3'd3: begin
                                    aim_code <= aim_clamped;
                                    calc     <= 3'd4;
                                end
                                default:
                                    if (aim_code == result) begin
                                        first_node   <= second_node;
                                        first_offset <= second_offset;
                                        calc         <= '0;
                                        step         <= S_SLOPE;
                                    end else begin
                                        step <= S_SHIFT;
                                    end
                            endcase
                        end

                    S_SHIFT:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode <= MEASURE;
                            req_sel  <= search_sel;
                            zpu      <= aim_code;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (meas_span_bad_q || meas_rail_q) begin
                                state      <= FAIL;
                                cause      <= meas_span_bad_q ? CAUSE_COMPARATOR : CAUSE_RAIL;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else begin
                                first_node   <= meas_node_q;
                                first_offset <= meas_offset_q;
                                calc         <= '0;
                                step         <= S_SLOPE;
                            end
                        end

                    // the offset at the aimed node, plus slope x what is left to target + offset / 2,
                    // for both the decisions and the plain searches
                    S_SLOPE:
                        if (arith_wait) begin
                            if (arith_done) begin
                                arith_wait <= 1'b0;
                                calc       <= calc + 3'd1;
                                if (calc == 3'd0) begin
                                    slope <= slope_clamped;
                                end else begin
                                    offset       <= offset_sat;
                                    plain_offset <= offset_sat;
                                end
                            end
                        end else begin
                            case (calc)
                                3'd0:
                                    if (no_slope) begin
                                        slope        <= '0;
                                        offset       <= first_offset;
                                        plain_offset <= first_offset;
                                        calc         <= 3'd2;
                                    end else begin
                                        {arith_start, arith_wait, arith_divide} <= 3'b111;
                                        arith_a <= 24'(offset_move) <<< 8;
                                        arith_b <= 16'(node_move);
                                    end
                                3'd1: begin
                                    {arith_start, arith_wait, arith_divide} <= 3'b110;
                                    arith_a <= 24'(lever);
                                    arith_b <= 16'(slope);
                                end
                                default: begin
                                    refined   <= 1'b1;
                                    result    <= '0;
                                    bit_index <= 3'd5;
                                    step      <= S_CODE_TRIAL;
                                end
                            endcase
                        end

                    // nearer of the two codes around the target
                    S_NEAR_LOW:
                        if (result == 6'd63) begin
                            step <= S_CODE_END;
                        end else if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode <= SEARCH;
                            req_sel  <= search_sel;
                            req_swap <= 1'b0;
                            if (falling) zpd <= result;
                            else          zpu <= result;
                        end else if (done_q) begin
                            issued    <= 1'b0;
                            error_low <= plain_error_q;
                            if (plain_rail_q) begin
                                state      <= FAIL;
                                cause      <= CAUSE_RAIL;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else begin
                                step <= S_NEAR_HIGH;
                            end
                        end

                    S_NEAR_HIGH:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode <= SEARCH;
                            req_sel  <= search_sel;
                            req_swap <= 1'b0;
                            if (falling) zpd <= result + 6'd1;
                            else          zpu <= result + 6'd1;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (plain_rail_q) begin
                                state      <= FAIL;
                                cause      <= CAUSE_RAIL;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else begin
                                if (plain_error_q < error_low) result <= result + 6'd1;
                                step <= S_CODE_END;
                            end
                        end

                    S_CODE_END: begin
                        if (falling) zpd <= result;
                        else          zpu <= result;
                        if (result == 6'd0 || result == 6'd63) begin
                            state      <= FAIL;
                            cause      <= CAUSE_RAIL;
                            fail_state <= state;
                            step       <= S_IDLE;
                        end else if (!falling) begin
                            state    <= ZCAL_PD;
                            pair     <= '0;
                            trip_sum <= '0;
                            step     <= S_PD_TARGET;
                        end else begin
                            state        <= LEVELS;
                            step         <= S_LEVEL;
                            index        <= '0;
                            repeat_count <= '0;
                        end
                    end

                    // the pull-down search's target is node A at the found pull-up code as the comparator
                    // sees it with swap 0 (mean of four plain searches). Node B, compared with the same
                    // swap at the same common mode, carries the same offset, so no offset is added
                    S_PD_TARGET:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode <= SEARCH;
                            req_sel  <= SEL_A;
                            req_swap <= 1'b0;
                        end else if (done_q) begin
                            issued   <= 1'b0;
                            trip_sum <= trip_sum + {2'b0, code_a};
                            pair     <= pair + 2'd1;
                            if (plain_rail_q) begin
                                state      <= FAIL;
                                cause      <= CAUSE_RAIL;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else if (pair == 2'd3) begin
                                node_a       <= 11'((trip_sum + {2'b0, code_a} + 12'd2) >> 1);
                                target       <= 11'((trip_sum + {2'b0, code_a} + 12'd2) >> 1);
                                offset       <= '0;
                                plain_offset <= '0;
                                falling      <= 1'b1;
                                refined      <= 1'b0;
                                search_sel   <= SEL_B;
                                result       <= '0;
                                bit_index    <= 3'd5;
                                step         <= S_CODE_TRIAL;
                            end
                        end

                    // each pad at each level, -3 first
                    S_LEVEL:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode  <= (repeat_count == 4'd0) ? MEASURE : SEARCH;
                            req_swap  <= 1'b0;
                            req_sel   <= level_sel;
                            req_level <= level_slot[2:1];
                            trim_inner <= (inner_pad && repeat_count != 4'd0) ? cross_now : 6'd0;
                            trim_outer <= (!inner_pad && repeat_count != 4'd0) ? cross_now : 6'd0;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (repeat_count != 4'd0) begin
                                first_search <= search_a;
                                step         <= S_LEVEL_SWAP;
                            end else if (pad_bad) begin
                                state      <= FAIL;
                                cause      <= pad_cause;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else begin
                                pad_level[index]  <= level_acc + level_add;
                                pad_offset[index] <= offset_acc + offset_add;
                                pad_cross[index]  <= cross_acc + cross_add;
                                cross_code             <= cross_next;
                                if (repeat_count != level_last) begin
                                    repeat_count <= repeat_count + 4'd1;
                                end else begin
                                    repeat_count <= '0;
                                    index        <= index + 3'd1;
                                    if (index == 3'd7) begin
                                        step        <= S_SETTLE;
                                        settle_next <= S_LEVEL_CHECK;
                                        wait_count  <= '0;
                                    end
                                end
                            end
                        end

                    // the cross pair's swap-1 search, checked with its swap-0 search as one measurement
                    S_LEVEL_SWAP:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode  <= SEARCH;
                            req_swap  <= 1'b1;
                            req_sel   <= level_sel;
                            req_level <= level_slot[2:1];
                            trim_inner <= inner_pad ? cross_now : 6'd0;
                            trim_outer <= !inner_pad ? cross_now : 6'd0;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (pad_bad) begin
                                state      <= FAIL;
                                cause      <= pad_cause;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else begin
                                pad_level[index]  <= level_acc + level_add;
                                pad_offset[index] <= offset_acc + offset_add;
                                pad_cross[index]  <= cross_acc + cross_add;
                                step              <= S_LEVEL;
                                if (repeat_count != level_last) begin
                                    repeat_count <= repeat_count + 4'd1;
                                end else begin
                                    repeat_count <= '0;
                                    index        <= index + 3'd1;
                                    trim_inner   <= '0;
                                    trim_outer   <= '0;
                                    if (index == 3'd7) begin
                                        step        <= S_SETTLE;
                                        settle_next <= S_LEVEL_CHECK;
                                        wait_count  <= '0;
                                    end
                                end
                            end
                        end

                    S_LEVEL_CHECK:
                        if (swing_bad_q || mid_bad_q) begin
                            state      <= FAIL;
                            cause      <= CAUSE_LOAD;
                            fail_state <= state;
                            step       <= S_IDLE;
                        end else begin
                            state        <= TRIM_OUTER;
                            outer        <= 1'b0;
                            high         <= 1'b0;
                            part         <= '0;
                            repeat_count <= '0;
                            acc_node     <= '0;
                            acc_offset   <= '0;
                            inner_gain   <= '0;
                            outer_gain   <= '0;
                            step         <= S_GAIN;
                        end

                    // the inner pads at inner codes -16 and +16, then the outer pads at outer codes -16
                    // and +16: the trim's gain on each span and the offset's slope at each pad
                    S_GAIN:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode  <= MEASURE;
                            req_sel   <= level_sel;
                            req_level <= trim_slot[2:1];
                            trim_inner <= outer ? 6'd0 : high ? 6'd16 : -6'sd16;
                            trim_outer <= !outer ? 6'd0 : high ? 6'd16 : -6'sd16;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (pad_bad) begin
                                state      <= FAIL;
                                cause      <= pad_cause;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else if (repeat_count != gain_last) begin
                                repeat_count <= repeat_count + 4'd1;
                                acc_node     <= sum_node;
                                acc_offset   <= sum_offset;
                            end else begin
                                repeat_count <= '0;
                                acc_node     <= '0;
                                acc_offset   <= '0;
                                part         <= part + 2'd1;
                                if (!high) begin
                                    low_node[part]   <= sum_node;
                                    low_offset[part] <= sum_offset;
                                    if (part == 2'd3) high <= 1'b1;
                                end else begin
                                    delta_node[part]   <= gain_node;
                                    delta_offset[part] <= gain_offset;
                                    if (part == 2'd3) begin
                                        calc <= 3'd2;
                                        step <= S_GAIN_SLOPE;
                                    end
                                end
                            end
                        end

                    // the trim's gain, P+ - N+ + N- - P-, then the slopes
                    S_GAIN_SLOPE:
                        if (calc == 3'd2) begin
                            if (outer) outer_gain <= gain_sum;
                            else       inner_gain <= gain_sum;
                            calc <= '0;
                        end else if (arith_wait) begin
                            if (arith_done) begin
                                arith_wait           <= 1'b0;
                                pad_slope[trim_pair] <= slope_clamped;
                                pad_move[trim_pair]  <= slope_node;
                                part                 <= part + 2'd1;
                                if (part == 2'd1) calc <= 3'd1;
                            end
                        end else if (calc == 3'd0) begin
                            if (pad_no_slope) begin
                                pad_slope[trim_pair] <= '0;
                                pad_move[trim_pair]  <= slope_node;
                                part                 <= part + 2'd1;
                                if (part == 2'd1) calc <= 3'd1;
                            end else begin
                                {arith_start, arith_wait, arith_divide} <= 3'b111;
                                arith_a <= 24'(slope_offset) <<< 8;
                                arith_b <= 16'(slope_node);
                            end
                        end else if (!outer) begin
                            outer <= 1'b1;
                            high  <= 1'b0;
                            part  <= '0;
                            step  <= S_GAIN;
                        end else begin
                            trim_outer <= '0;
                            index      <= '0;
                            calc       <= '0;
                            step       <= S_PAD_BIAS;
                        end

                    // each neutral level reads slope x what is left of its offset / 2 high, and is kept without
                    // it: first the pad's move between its cross codes, then the slope
                    S_PAD_BIAS:
                        if (arith_wait) begin
                            if (arith_done) begin
                                arith_wait <= 1'b0;
                                if (calc == 3'd0) begin
                                    offset_rest <= rest_sat;
                                    calc        <= 3'd1;
                                end else begin
                                    pad_level[index] <= level_fixed_sat;
                                    calc             <= 3'd0;
                                    index            <= index + 3'd1;
                                    if (index == 3'd7) begin
                                        outer       <= 1'b1;
                                        step        <= S_SETTLE;
                                        settle_next <= S_OUTER_CODE;
                                        wait_count  <= '0;
                                    end
                                end
                            end
                        end else if (calc == 3'd0) begin
                            {arith_start, arith_wait, arith_divide} <= 3'b110;
                            arith_a <= 24'($signed(pad_move[index_pair]));
                            arith_b <= 16'($signed(pad_cross[index]));
                        end else begin
                            {arith_start, arith_wait, arith_divide} <= 3'b110;
                            arith_a <= 24'(offset_rest);
                            arith_b <= 16'($signed(pad_slope[index_pair]));
                        end

                    // code = -error / gain, kept at 0 within its hold and clamped at the rails. The inner code
                    // stays 0 unless the outer one has reached its rail
                    S_OUTER_CODE:
                        if (arith_wait) begin
                            if (arith_done) begin
                                arith_wait  <= 1'b0;
                                trim_outer  <= code_signed;
                                outer_rail  <= code_rail;
                                state       <= TRIM_INNER;
                                rest_error  <= code_up ? outer_error_q + rail_move : outer_error_q - rail_move;
                                outer       <= 1'b0;
                                index       <= '0;
                                settle_next <= S_INNER_CODE;
                                wait_count  <= '0;
                                if (code_rail) step <= S_SETTLE;
                                else           step <= S_CHECK;
                            end
                        end else if (outer_gain <= 16'sd0 || inner_gain <= 16'sd0) begin
                            // a trim does not move its levels the right way
                            state      <= FAIL;
                            cause      <= CAUSE_LEVELS;
                            fail_state <= state;
                            step       <= S_IDLE;
                        end else begin
                            {arith_start, arith_wait, arith_divide} <= 3'b111;
                            arith_a <= error_scaled_q;
                            arith_b <= outer_gain_sat;
                        end

                    // the nearer inner code of what the outer rail leaves: 16 repeats rest / (3 gain)
                    S_INNER_CODE:
                        if (arith_wait) begin
                            if (arith_done) begin
                                arith_wait  <= 1'b0;
                                trim_inner  <= code_signed;
                                inner_rail  <= code_rail;
                                outer       <= 1'b1;
                                calc        <= '0;
                                settle_next <= S_OUTER_AGAIN;
                                wait_count  <= '0;
                                step        <= S_SETTLE;
                            end
                        end else begin
                            {arith_start, arith_wait, arith_divide} <= 3'b111;
                            arith_a <= -error_scaled_q;
                            arith_b <= gain_3;
                        end

                    // the outer code again from the same levels, less what the inner code moves (its product
                    // registered before the sum)
                    S_OUTER_AGAIN:
                        if (calc == 3'd1) begin
                            inner_move_q <= inner_move;
                            calc         <= 3'd2;
                        end else if (arith_wait) begin
                            if (arith_done) begin
                                arith_wait <= 1'b0;
                                calc       <= calc + 3'd1;
                                if (calc == 3'd2) begin
                                    trim_outer  <= code_signed;
                                    outer_rail  <= code_rail;
                                    compression <= code_rail && inner_rail;
                                    outer       <= 1'b0;
                                    index       <= '0;
                                    step        <= S_CHECK;
                                end
                            end
                        end else if (calc == 3'd0) begin
                            {arith_start, arith_wait, arith_divide} <= 3'b110;
                            arith_a <= 24'(inner_gain >>> inner_gain_shift);
                            arith_b <= 16'($signed(trim_inner));
                        end else begin
                            {arith_start, arith_wait, arith_divide} <= 3'b111;
                            arith_a <= again_sat;
                            arith_b <= outer_gain_sat;
                        end

                    // the four levels once more at the codes found
                    S_CHECK:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode  <= MEASURE;
                            req_sel   <= level_sel;
                            req_level <= level_slot[2:1];
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (pad_bad) begin
                                state      <= FAIL;
                                cause      <= pad_cause;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else begin
                                {arith_start, arith_wait, arith_divide} <= 3'b110;
                                arith_a <= 24'(meas_offset_q);
                                arith_b <= 16'($signed(pad_slope[index_pair]));
                                step    <= S_CHECK_BIAS;
                            end
                        end

                    S_CHECK_BIAS:
                        if (arith_done) begin
                            arith_wait <= 1'b0;
                            check_level[index[2:1]] <= index[0]
                                ? 12'($signed(check_level[index[2:1]]) - node_fixed)
                                : 12'(node_fixed);
                            if (index[2] == index[1])
                                outer_level[{~index[2], ~(index[2] ^ index[0])}] <= 11'(node_fixed);
                            index <= index + 3'd1;
                            if (index == 3'd7) begin
                                step        <= S_SETTLE;
                                settle_next <= S_CHECK_END;
                                wait_count  <= '0;
                            end else begin
                                step <= S_CHECK;
                            end
                        end

                    // compression beyond trim still ends in READY (R14), with the low RLM reported
                    S_CHECK_END:
                        if (rlm_ok_q) begin
                            state <= READY;
                            step  <= S_IDLE;
                        end else begin
                            rlm_low <= 1'b1;
                            if (compression) begin
                                state <= READY;
                                step  <= S_IDLE;
                            end else begin
                                state      <= FAIL;
                                cause      <= CAUSE_LEVELS;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end
                        end

                    S_SETTLE:
                        if (wait_count == 5'd2) step <= settle_next;
                        else wait_count <= wait_count + 5'd1;

                    default: ;
                endcase
            end
        end

endmodule
