`timescale 1ns / 1ps

// RLM >= 0.95 on four differential levels (-3, -1, +1, +3, signed half codes), without a divider.
// With S = V+3 - V-3, a = V+3 + V-3 - 2 V-1 and b = 2 V+1 - V+3 - V-3, 3 ES1 = 3a/S and 3 ES2 = 3b/S,
// so RLM >= 0.95 holds when S > 0, 19 S <= 60 a <= 21 S and 19 S <= 60 b <= 21 S. Two register stages.
module cal_level_check (
    input  logic             ck1g,
    input  logic             rst_n,
    input  logic [3:0][11:0] level,
    output logic             ok
);

    wire signed [11:0] m3 = $signed(level[0]), m1 = $signed(level[1]);
    wire signed [11:0] p1 = $signed(level[2]), p3 = $signed(level[3]);

    logic signed [12:0] span;
    logic signed [13:0] low, high;

    wire signed [13:0] outer_sum = 14'(p3) + 14'(m3);
    wire signed [20:0] span_19 = (21'(span) <<< 4) + (21'(span) <<< 1) + 21'(span);
    wire signed [20:0] span_21 = (21'(span) <<< 4) + (21'(span) <<< 2) + 21'(span);
    wire signed [20:0] low_60  = (21'(low) <<< 6) - (21'(low) <<< 2);
    wire signed [20:0] high_60 = (21'(high) <<< 6) - (21'(high) <<< 2);

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            span <= '0;
            low  <= '0;
            high <= '0;
            ok   <= 1'b0;
        end else begin
            span <= 13'(p3) - 13'(m3);
            low  <= outer_sum - 14'(m1) - 14'(m1);
            high <= 14'(p1) + 14'(p1) - outer_sum;
            ok   <= span > 13'sd0 && low_60 >= span_19 && low_60 <= span_21
                                  && high_60 >= span_19 && high_60 <= span_21;
        end

endmodule
