`timescale 1ns / 1ps

// ckcal, majority decisions and ladder searches for the sequencer
module cal_search (
    input  logic       ck1g,
    input  logic       rst_n,
    input  logic       run,
    input  logic [7:0] half,
    input  logic [3:0] nvote,

    input  logic       req,
    input  logic [1:0] req_mode,
    input  logic [3:0] req_sel,
    input  logic       req_swap,
    input  logic [1:0] req_level,
    input  logic [9:0] req_ladder,

    input  logic       cmp_out,

    output logic       ckcal,
    output logic       ckcal_rise,
    output logic       decision,
    output logic       cmp_sampled,
    output logic [3:0] sel,
    output logic       swap,
    output logic [1:0] level,
    output logic [9:0] ladder,
    output logic       busy,
    output logic       done,
    output logic       above,
    output logic [9:0] code_a,
    output logic [9:0] code_b
);

    localparam logic [1:0] DECIDE = 2'd0, SEARCH = 2'd1, MEASURE = 2'd2;

    // the ladder takes up to 6.2 ns to settle to 0.25 LSB after a large step (ss_hot), so a decision
    // counts only when its code has stood this many ck1g cycles at the ckcal rise
    localparam logic [2:0] LADDER_SETTLE = 3'd7;

    // ckcal: high for `half` ck1g cycles, low for `half`
    logic [8:0] count;
    wire  [8:0] period     = {half, 1'b0};
    wire  [8:0] count_next = (count == period - 9'd1) ? 9'd0 : count + 9'd1;
    wire        at_fall    = run && count_next == {1'b0, half};
    wire        at_process = run && count_next == {1'b0, half} + 9'd1;

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            count      <= '0;
            ckcal      <= 1'b0;
            ckcal_rise <= 1'b0;
        end else if (!run) begin
            count      <= '0;
            ckcal      <= 1'b0;
            ckcal_rise <= 1'b0;
        end else begin
            count      <= count_next;
            ckcal      <= count_next < {1'b0, half};
            ckcal_rise <= count_next == 9'd0;
        end

    // the SR latch holds the decision through the reset phase: sample it as ckcal falls
    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n)       cmp_sampled <= 1'b0;
        else if (at_fall) cmp_sampled <= cmp_out;

    // age of the ladder code: the cycles it will have stood at the next edge
    logic [9:0] ladder_seen;
    logic [2:0] ladder_age;
    logic       early;
    wire        at_rise = run && count_next == 9'd0;
    wire        ladder_settled = ladder == ladder_seen && ladder_age == LADDER_SETTLE;

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            ladder_seen <= '0;
            ladder_age  <= LADDER_SETTLE;
            early       <= 1'b0;
        end else begin
            ladder_seen <= ladder;
            if (ladder != ladder_seen)            ladder_age <= 3'd2;
            else if (ladder_age != LADDER_SETTLE) ladder_age <= ladder_age + 3'd1;
            if (at_rise) early <= !ladder_settled;
        end

    // request, held until the next process edge
    logic       pending, active, second, discard;
    logic [1:0] mode, p_mode;
    logic [3:0] p_sel;
    logic       p_swap;
    logic [1:0] p_level;
    logic [9:0] p_ladder;
    logic [3:0] bit_index;
    logic [9:0] result;
    logic [3:0] ones, zeros;

    // votes needed for a majority; five bits, as nvote + 1 reaches 16
    wire [4:0] need      = ({1'b0, nvote} + 5'd1) >> 1;
    wire [3:0] ones_new  = ones + {3'b0, cmp_sampled};
    wire [3:0] zeros_new = zeros + {3'b0, ~cmp_sampled};
    wire       settled   = {1'b0, ones_new} >= need || {1'b0, zeros_new} >= need;
    wire       node_up   = ({1'b0, ones_new} >= need) ^ swap;
    wire [9:0] kept      = node_up ? ladder : result;
    wire       new_swap  = (p_mode == MEASURE) ? 1'b0 : p_swap;

    assign busy = pending || active;

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            pending   <= 1'b0;
            active    <= 1'b0;
            second    <= 1'b0;
            discard   <= 1'b0;
            mode      <= DECIDE;
            p_mode    <= DECIDE;
            p_sel     <= '0;
            p_swap    <= 1'b0;
            p_level   <= '0;
            p_ladder  <= '0;
            sel       <= '0;
            swap      <= 1'b0;
            level     <= '0;
            ladder    <= '0;
            bit_index <= '0;
            result    <= '0;
            ones      <= '0;
            zeros     <= '0;
            done      <= 1'b0;
            decision  <= 1'b0;
            above     <= 1'b0;
            code_a    <= '0;
            code_b    <= '0;
        end else if (!run) begin
            pending  <= 1'b0;
            active   <= 1'b0;
            done     <= 1'b0;
            decision <= 1'b0;
            sel      <= '0;
            swap     <= 1'b0;
        end else begin
            done     <= 1'b0;
            decision <= 1'b0;

            if (req && !busy) begin
                pending  <= 1'b1;
                p_mode   <= req_mode;
                p_sel    <= req_sel;
                p_swap   <= req_swap;
                p_level  <= req_level;
                p_ladder <= req_ladder;
            end

            if (at_process && pending) begin
                // a new node, swap or held level gets one ckcal cycle before its first decision
                pending   <= 1'b0;
                active    <= 1'b1;
                mode      <= p_mode;
                second    <= 1'b0;
                discard   <= p_sel != sel || new_swap != swap || p_level != level;
                sel       <= p_sel;
                swap      <= new_swap;
                level     <= p_level;
                ladder    <= (p_mode == DECIDE) ? p_ladder : 10'd512;
                bit_index <= 4'd9;
                result    <= '0;
                ones      <= '0;
                zeros     <= '0;
            end else if (at_process && active && (discard || early)) begin
                discard <= 1'b0;
            end else if (at_process && active) begin
                decision <= 1'b1;
                if (!settled) begin
                    ones  <= ones_new;
                    zeros <= zeros_new;
                end else begin
                    ones  <= '0;
                    zeros <= '0;
                    if (mode == DECIDE) begin
                        above  <= node_up;
                        active <= 1'b0;
                        done   <= 1'b1;
                    end else if (bit_index != 4'd0) begin
                        result    <= kept;
                        bit_index <= bit_index - 4'd1;
                        ladder    <= kept | (10'd1 << (bit_index - 4'd1));
                    end else if (mode == MEASURE && !second) begin
                        code_a    <= kept;
                        second    <= 1'b1;
                        swap      <= 1'b1;
                        discard   <= 1'b1;
                        result    <= '0;
                        bit_index <= 4'd9;
                        ladder    <= 10'd512;
                    end else begin
                        if (mode == MEASURE) code_b <= kept;
                        else                 code_a <= kept;
                        active <= 1'b0;
                        done   <= 1'b1;
                    end
                end
            end
        end

endmodule
