`timescale 1ns / 1ps

module d2g_serializer (
    input  logic        ck1g,
    input  logic        ck2g,
    input  logic        rst1_n,
    input  logic        rst2_n,
    input  logic        rstb,
    input  logic [31:0] tx_word,
    output logic [47:0] d2g
);

    // word phase: the ck2g domain loads tx_word one ck2g cycle after ck1g launched it
    logic tick1, tick2, tick2_d;

    always_ff @(posedge ck1g or negedge rst1_n)
        if (!rst1_n) tick1 <= 1'b0;
        else         tick1 <= ~tick1;

    always_ff @(posedge ck2g or negedge rst2_n)
        if (!rst2_n) begin
            tick2   <= 1'b0;
            tick2_d <= 1'b0;
        end else begin
            tick2   <= tick1;
            tick2_d <= tick2;
        end

    wire load = (tick2 == tick2_d);

    // halves of eight symbols, with one half of look-ahead for the pre tap
    logic [15:0] upper, half_next, half_now;
    logic [1:0]  last_sent;

    always_ff @(posedge ck2g or negedge rst2_n)
        if (!rst2_n) begin
            upper     <= 16'h0000;
            half_next <= 16'h0000;
            half_now  <= 16'h0000;
        end else begin
            if (load) begin
                half_next <= tx_word[15:0];
                upper     <= tx_word[31:16];
            end else begin
                half_next <= upper;
            end
            half_now  <= half_next;
        end

    // kept apart from the d2g flop that holds the same bit, so that flop drives its pin alone
    for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : last
        (* keep *) always_ff @(posedge ck2g or negedge rst2_n)
            if (!rst2_n) last_sent[bit_index] <= 1'b0;
            else         last_sent[bit_index] <= half_now[14 + bit_index];
    end

    // post = s[n-1], main = s[n], pre = s[n+1]; pre and post inverted
    wire [47:0] d2g_next = {~{half_now[13:0], last_sent},
                            half_now,
                            ~{half_next[1:0], half_now[15:2]}};
    localparam logic [47:0] D2G_RESET = {16'hffff, 16'h0000, 16'hffff};

    // one kept flop a line: pre slot j and post slot j + 2 carry the same symbol, and a shared flop
    // would drive two pins. The launch flops take the ck2g fall F, one whole cycle before the 2:1
    // stage captures on the fall C = F + 500 ps, so the lines may land anywhere from F + 60 to
    // F + 400 ps (architecture, section 2); the half cycle from the rise that updates half_now is
    // the only path into them. They have no reset, because the cells' only reset flop is too slow:
    // rstb forces the lines instead, and by its release the flops hold the reset pattern from the
    // stages before them.
    logic [47:0] launch_q;

    for (genvar line = 0; line < 48; line++) begin : launch
        (* keep *) always_ff @(negedge ck2g)
            launch_q[line] <= d2g_next[line];
    end

    assign d2g = rstb ? launch_q : D2G_RESET;

endmodule
