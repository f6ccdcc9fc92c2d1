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
    input  logic [9:0]  code_a,
    input  logic [9:0]  code_b,
    input  logic        ckcal_rise,
    input  logic        decision,

    // codes and results
    output logic [2:0]  state,
    output logic [2:0]  cause,
    output logic [2:0]  fail_state,
    output logic        compression,
    output logic        outer_rail,
    output logic        inner_rail,
    output logic [5:0]  zpu,
    output logic [5:0]  zpd,
    output logic [5:0]  trim_inner,
    output logic [5:0]  trim_outer,
    output logic [10:0] node_a,
    output logic [11:0] offset_a,
    output logic [11:0] offset_b,
    output logic [7:0][12:0] pad_level,
    output logic [7:0][13:0] pad_offset,
    output logic [3:0][10:0] outer_level,
    output logic [31:0] decisions
);

    localparam logic [2:0] RESET = 3'd0, ZCAL_PU = 3'd1, ZCAL_PD = 3'd2, LEVELS = 3'd3,
        TRIM_OUTER = 3'd4, TRIM_INNER = 3'd5, READY = 3'd6, FAIL = 3'd7;

    localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_TIMEOUT = 3'd1, CAUSE_RAIL = 3'd2,
        CAUSE_COMPARATOR = 3'd3, CAUSE_LOAD = 3'd4;

    localparam logic [1:0] DECIDE = 2'd0, SEARCH = 2'd1, MEASURE = 2'd2;

    localparam logic [3:0] SEL_A = 4'b0001, SEL_B = 4'b0010, SEL_P = 4'b0100, SEL_N = 4'b1000;

    typedef enum logic [4:0] {
        S_WAIT, S_MEAS_A, S_CODE_TRIAL, S_REFINE, S_NEAR_LOW, S_NEAR_HIGH, S_CODE_END, S_MEAS_A2, S_MEAS_B,
        S_LEVEL, S_LEVEL_CHECK, S_TRIM_TRIAL, S_TRIM_MEAS, S_TRIM_DECIDE, S_TRIM_NEXT,
        S_TRIM_END, S_TRIM_PICK, S_TRIM_FINAL, S_OUTER_MEAS, S_INNER_START, S_SETTLE, S_IDLE
    } step_t;

    step_t       step, settle_next;
    logic        issued;
    logic [4:0]  wait_count;
    logic        go;

    // code search: 0 pull-up (node rises with the code), 1 pull-down (node falls)
    logic        falling;
    logic        refined;
    logic [3:0]  search_sel;
    logic [10:0] target;
    logic signed [11:0] offset;
    logic [5:0]  result;
    logic [2:0]  bit_index;
    logic [13:0] error_low;

    // trim search
    logic        outer;
    logic [1:0]  part;
    logic signed [17:0] sum;
    logic signed [19:0] trim_target;
    logic        have_low, edge_trial;
    logic [19:0] trim_error_low, trim_error_high;
    logic [2:0]  index;
    logic [1:0]  pair;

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

    // cal_search's result is registered with what is derived from it, and the steps below act on it one
    // cycle after done, so no path runs from the codes through the arithmetic into the step
    logic        done_q, above_q;
    logic signed [11:0] meas_offset_q;
    logic        [10:0] meas_node_q;
    logic        meas_span_bad_q, meas_rail_q, meas_window_q;
    logic        [13:0] plain_error_q;
    logic signed [14:0] trim_term_q;
    logic signed [19:0] trim_value_q, inner_span_q, inner_target_q, outer_target_q;
    logic        [19:0] trim_error_q;
    logic        below_q, swing_bad_q, mid_bad_q;

    // plain search: node = 2k + 1 - offset, in half codes
    wire signed [13:0] plain_node  = $signed({3'b0, code_a, 1'b1}) - offset;
    wire signed [14:0] plain_delta = plain_node - $signed({4'b0, target});
    wire        [13:0] plain_error = plain_delta[14] ? 14'(-plain_delta) : 14'(plain_delta);

    // decision against the ladder set to target + offset
    wire signed [13:0] decide_sum    = $signed({3'b0, target}) + offset + 14'sd1;
    wire        [9:0]  decide_ladder = decide_sum[13] ? 10'd0 :
                                       (decide_sum[12:1] > 12'd1023) ? 10'd1023 : decide_sum[10:1];

    wire [5:0] trial = result | (6'd1 << bit_index);

    // pads: index = {level, side}, level 0..3 for -3, -1, +1, +3, side 0 P, 1 N
    wire [2:0] trim_slot = outer ? {~part[1], ~part[1], part[0] ^ part[1]}
                                 : {~part[1],  part[1], part[0] ^ part[1]};
    wire [2:0] outer_slot = {~part[1], ~part[1], part[0] ^ part[1]};
    wire [2:0] level_slot = (step == S_LEVEL) ? index : (step == S_OUTER_MEAS) ? outer_slot : trim_slot;
    wire [3:0] level_sel  = level_slot[0] ? SEL_N : SEL_P;

    // trim sums in eighth codes, each node 8k + 4 - o less its constant, which cancels
    wire signed [14:0] trim_term = $signed({2'b0, code_a, 3'b0}) - $signed(pad_offset[trim_slot]);
    wire signed [17:0] sum_next  = part[0] ? sum - trim_term_q : sum + trim_term_q;
    wire signed [19:0] sum_wide  = {{2{sum[17]}}, sum};
    wire signed [19:0] trim_value = outer ? sum_wide : sum_wide + sum_wide + sum_wide;
    wire signed [19:0] trim_delta = trim_value_q - trim_target;
    wire        [19:0] trim_error = trim_delta[19] ? 20'(-trim_delta) : 20'(trim_delta);

    // load window on pad P: swing and midpoint of its outer levels
    wire signed [13:0] swing_p = $signed({1'b0, pad_level[6]}) - $signed({1'b0, pad_level[0]});
    wire        [13:0] mid2_p  = {1'b0, pad_level[6]} + {1'b0, pad_level[0]};
    wire swing_bad = swing_p < $signed({1'b0, swing_low, 3'b0}) || swing_p > $signed({1'b0, swing_high, 3'b0});
    wire mid_bad   = mid2_p < {mid_low, 4'b0} || mid2_p > {mid_high, 4'b0};

    // inner spacing at neutral inner trim, three times over: the outer search's target
    wire signed [19:0] inner_span = $signed({7'b0, pad_level[4]}) - $signed({7'b0, pad_level[5]})
                                  - $signed({7'b0, pad_level[2]}) + $signed({7'b0, pad_level[3]});
    wire signed [19:0] outer_span = $signed({9'b0, outer_level[0]}) - $signed({9'b0, outer_level[1]})
                                  + $signed({9'b0, outer_level[2]}) - $signed({9'b0, outer_level[3]});

    // pad levels and offsets in eighth codes
    // each inner pad is measured four times and summed, because the comparator's noise (about one ladder
    // step) would otherwise reach the outer target three times over; an outer pad is measured once
    wire        inner_pad   = index[2] ^ index[1];
    wire [12:0] level_acc   = (pair == 2'd0) ? 13'd0 : pad_level[index];
    wire signed [13:0] offset_acc = (pair == 2'd0) ? 14'sd0 : $signed(pad_offset[index]);
    wire [12:0] level_add   = inner_pad ? {2'b0, meas_node_q} : {meas_node_q, 2'b0};
    wire signed [13:0] offset_add = inner_pad ? $signed({{2{meas_offset_q[11]}}, meas_offset_q})
                                              : $signed({meas_offset_q, 2'b0});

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

    wire timed_out = calibrating && state_cycles >= state_timeout;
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

    // pipeline of the arithmetic: a trim decision and the inner target read sums and levels two
    // cycles old, so the steps wait three cycles in S_SETTLE after the last write
    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            done_q          <= 1'b0;
            above_q         <= 1'b0;
            meas_offset_q   <= '0;
            meas_node_q     <= '0;
            meas_span_bad_q <= 1'b0;
            meas_rail_q     <= 1'b0;
            meas_window_q   <= 1'b0;
            plain_error_q   <= '0;
            trim_term_q     <= '0;
            trim_value_q    <= '0;
            trim_error_q    <= '0;
            below_q         <= 1'b0;
            inner_span_q    <= '0;
            inner_target_q  <= '0;
            outer_target_q  <= '0;
            swing_bad_q     <= 1'b0;
            mid_bad_q       <= 1'b0;
        end else begin
            done_q          <= done;
            above_q         <= above;
            meas_offset_q   <= meas_offset;
            meas_node_q     <= meas_node;
            meas_span_bad_q <= meas_span_bad;
            meas_rail_q     <= meas_rail;
            meas_window_q   <= meas_window;
            plain_error_q   <= plain_error;
            trim_term_q     <= trim_term;
            trim_value_q    <= trim_value;
            trim_error_q    <= trim_error;
            below_q         <= trim_value_q < trim_target;
            inner_span_q    <= inner_span;
            inner_target_q  <= inner_span_q + inner_span_q + inner_span_q;
            outer_target_q  <= outer_span <<< 2;
            swing_bad_q     <= swing_bad;
            mid_bad_q       <= mid_bad;
        end

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) decisions <= '0;
        else if (state == RESET) decisions <= '0;
        else if (decision) decisions <= decisions + 32'd1;

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            state       <= RESET;
            step        <= S_WAIT;
            settle_next <= S_WAIT;
            issued      <= 1'b0;
            wait_count  <= '0;
            go          <= 1'b0;
            cause       <= CAUSE_NONE;
            fail_state  <= RESET;
            compression <= 1'b0;
            outer_rail  <= 1'b0;
            inner_rail  <= 1'b0;
            zpu         <= 6'd32;
            zpd         <= 6'd32;
            trim_inner  <= '0;
            trim_outer  <= '0;
            node_a      <= '0;
            offset_a    <= '0;
            offset_b    <= '0;
            pad_level   <= '0;
            pad_offset  <= '0;
            outer_level <= '0;
            req         <= 1'b0;
            req_mode    <= DECIDE;
            req_sel     <= '0;
            req_swap    <= 1'b0;
            req_level   <= '0;
            req_ladder  <= '0;
            falling    <= 1'b0;
            refined     <= 1'b0;
            search_sel  <= '0;
            target      <= '0;
            offset      <= '0;
            result      <= '0;
            bit_index   <= '0;
            error_low   <= '0;
            outer       <= 1'b0;
            part        <= '0;
            sum         <= '0;
            trim_target <= '0;
            have_low    <= 1'b0;
            edge_trial  <= 1'b0;
            trim_error_low  <= '0;
            trim_error_high <= '0;
            index       <= '0;
            pair        <= '0;
        end else begin
            req <= 1'b0;

            if (start) begin
                state      <= RESET;
                step       <= S_WAIT;
                wait_count <= '0;
                issued     <= 1'b0;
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
                zpu         <= zpu_init;
                zpd         <= zpd_init;
                trim_inner  <= '0;
                trim_outer  <= '0;
                issued      <= 1'b0;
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
                                offset_a   <= meas_offset_q;
                                node_a     <= meas_node_q;
                                offset     <= meas_offset_q;
                                target     <= zcal_target;
                                falling    <= 1'b0;
                                refined    <= 1'b0;
                                search_sel <= SEL_A;
                                result     <= '0;
                                bit_index  <= 3'd5;
                                step       <= S_CODE_TRIAL;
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

                    // the offset again, now at the common mode of the target, and the search once more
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
                            end else begin
                                offset    <= meas_offset_q;
                                if (falling) offset_b <= meas_offset_q;
                                else         offset_a <= meas_offset_q;
                                refined   <= 1'b1;
                                result    <= '0;
                                bit_index <= 3'd5;
                                step      <= S_CODE_TRIAL;
                            end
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
                            step      <= S_NEAR_HIGH;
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
                            if (plain_error_q < error_low) result <= result + 6'd1;
                            step <= S_CODE_END;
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
                            state <= ZCAL_PD;
                            step  <= S_MEAS_A2;
                        end else begin
                            state <= LEVELS;
                            step  <= S_LEVEL;
                            index <= '0;
                            pair  <= '0;
                        end
                    end

                    // node A at the found pull-up code is the pull-down search's target
                    S_MEAS_A2, S_MEAS_B:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode <= MEASURE;
                            req_sel  <= (step == S_MEAS_A2) ? SEL_A : SEL_B;
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (meas_span_bad_q || meas_rail_q) begin
                                state      <= FAIL;
                                cause      <= meas_span_bad_q ? CAUSE_COMPARATOR : CAUSE_RAIL;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else if (step == S_MEAS_A2) begin
                                node_a   <= meas_node_q;
                                offset_a <= meas_offset_q;
                                step     <= S_MEAS_B;
                            end else begin
                                offset_b   <= meas_offset_q;
                                offset     <= meas_offset_q;
                                target     <= node_a;
                                falling    <= 1'b1;
                                refined    <= 1'b0;
                                search_sel <= SEL_B;
                                result     <= '0;
                                bit_index  <= 3'd5;
                                step       <= S_CODE_TRIAL;
                            end
                        end

                    // each pad at each level, -3 first
                    S_LEVEL, S_OUTER_MEAS:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode  <= MEASURE;
                            req_sel   <= level_sel;
                            req_level <= level_slot[2:1];
                        end else if (done_q) begin
                            issued <= 1'b0;
                            if (meas_span_bad_q) begin
                                state      <= FAIL;
                                cause      <= CAUSE_COMPARATOR;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else if (meas_rail_q || meas_window_q) begin
                                state      <= FAIL;
                                cause      <= CAUSE_LOAD;
                                fail_state <= state;
                                step       <= S_IDLE;
                            end else if (step == S_LEVEL) begin
                                pad_level[index]  <= level_acc + level_add;
                                pad_offset[index] <= offset_acc + offset_add;
                                if (inner_pad && pair != 2'd3) begin
                                    pair <= pair + 2'd1;
                                end else begin
                                    pair  <= 2'd0;
                                    index <= index + 3'd1;
                                    if (index == 3'd7) begin
                                        step        <= S_SETTLE;
                                        settle_next <= S_LEVEL_CHECK;
                                        wait_count  <= '0;
                                    end
                                end
                            end else begin
                                outer_level[part] <= meas_node_q;
                                part <= part + 2'd1;
                                if (part == 2'd3) begin
                                    step        <= S_SETTLE;
                                    settle_next <= S_INNER_START;
                                    wait_count  <= '0;
                                end
                            end
                        end

                    // outer levels measured again at the found outer code
                    S_INNER_START: begin
                        outer       <= 1'b0;
                        trim_target <= outer_target_q;
                        result      <= '0;
                        bit_index   <= 3'd5;
                        have_low    <= 1'b0;
                        edge_trial  <= 1'b0;
                        step        <= S_TRIM_TRIAL;
                    end

                    S_LEVEL_CHECK:
                        if (swing_bad_q || mid_bad_q) begin
                            state      <= FAIL;
                            cause      <= CAUSE_LOAD;
                            fail_state <= state;
                            step       <= S_IDLE;
                        end else begin
                            state       <= TRIM_OUTER;
                            outer       <= 1'b1;
                            trim_target <= inner_target_q;
                            result      <= '0;
                            bit_index   <= 3'd5;
                            have_low    <= 1'b0;
                            edge_trial  <= 1'b0;
                            step        <= S_TRIM_TRIAL;
                        end

                    // trim search over -16..16, index = code + 16
                    S_TRIM_TRIAL:
                        if (trial > 6'd32) begin
                            step <= S_TRIM_NEXT;
                        end else begin
                            if (outer) trim_outer <= trial - 6'd16;
                            else       trim_inner <= trial - 6'd16;
                            part <= '0;
                            sum  <= '0;
                            step <= S_TRIM_MEAS;
                        end

                    S_TRIM_MEAS:
                        if (!issued) begin
                            {req, issued} <= 2'b11;
                            req_mode  <= SEARCH;
                            req_sel   <= trim_slot[0] ? SEL_N : SEL_P;
                            req_swap  <= 1'b0;
                            req_level <= trim_slot[2:1];
                        end else if (done_q) begin
                            issued <= 1'b0;
                            sum    <= sum_next;
                            part   <= part + 2'd1;
                            if (part == 2'd3) begin
                                step        <= S_SETTLE;
                                settle_next <= S_TRIM_DECIDE;
                                wait_count  <= '0;
                            end
                        end

                    S_TRIM_DECIDE:
                        if (edge_trial) begin
                            trim_error_low <= trim_error_q;
                            step           <= S_TRIM_PICK;
                        end else begin
                            if (below_q) begin
                                result         <= trial;
                                trim_error_low <= trim_error_q;
                                have_low       <= 1'b1;
                            end else begin
                                trim_error_high <= trim_error_q;
                            end
                            step <= S_TRIM_NEXT;
                        end

                    S_TRIM_NEXT:
                        if (bit_index == 3'd0) step <= S_TRIM_END;
                        else begin
                            bit_index <= bit_index - 3'd1;
                            step      <= S_TRIM_TRIAL;
                        end

                    // the lowest code is never a trial: measure it when every trial was above
                    S_TRIM_END:
                        if (result == 6'd32) begin
                            step <= S_TRIM_FINAL;
                        end else if (!have_low) begin
                            edge_trial <= 1'b1;
                            if (outer) trim_outer <= -6'sd16;
                            else       trim_inner <= -6'sd16;
                            part <= '0;
                            sum  <= '0;
                            step <= S_TRIM_MEAS;
                        end else begin
                            step <= S_TRIM_PICK;
                        end

                    S_TRIM_PICK: begin
                        if (trim_error_high < trim_error_low) result <= result + 6'd1;
                        step <= S_TRIM_FINAL;
                    end

                    S_TRIM_FINAL: begin
                        if (outer) begin
                            trim_outer <= result - 6'd16;
                            outer_rail <= result == 6'd0 || result == 6'd32;
                            state      <= TRIM_INNER;
                            part       <= '0;
                            step       <= S_OUTER_MEAS;
                        end else begin
                            trim_inner  <= result - 6'd16;
                            inner_rail  <= result == 6'd0 || result == 6'd32;
                            compression <= outer_rail && (result == 6'd0 || result == 6'd32);
                            state       <= READY;
                            step        <= S_IDLE;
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
