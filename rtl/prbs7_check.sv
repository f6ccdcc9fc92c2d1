`timescale 1ns / 1ps

// self-synchronising PRBS7 checker: every bit is predicted from the seven before it
module prbs7_check (
    input  logic        ck1g,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [31:0] data,
    output logic        locked,
    output logic [15:0] errors
);

    logic [6:0]  history;
    logic [38:0] stream;
    logic [31:0] miss;
    logic [5:0]  miss_count;

    assign stream = {data, history};

    // misses counted in a tree of bytes, to keep the popcount shallow
    logic [3:0][3:0] byte_count;

    always_comb begin
        for (int i = 0; i < 32; i++)
            miss[i] = data[i] ^ stream[i] ^ stream[i + 1];
        for (int b = 0; b < 4; b++) begin
            byte_count[b] = '0;
            for (int i = 0; i < 8; i++)
                byte_count[b] = byte_count[b] + 4'(miss[8 * b + i]);
        end
        miss_count = (6'(byte_count[0]) + 6'(byte_count[1])) + (6'(byte_count[2]) + 6'(byte_count[3]));
    end

    // the count of a word is registered before it is added, so the popcount and the saturating add
    // each get a whole ck1g cycle; the count lags the word by one cycle
    logic [5:0] count_q;
    logic       nonzero_q, valid_q;

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            history   <= '0;
            count_q   <= '0;
            nonzero_q <= 1'b0;
            valid_q   <= 1'b0;
        end else begin
            history   <= data[31:25];
            count_q   <= miss_count;
            nonzero_q <= data != 32'h0;
            valid_q   <= enable && !clear;
        end

    // an all-zero word predicts itself, so it never locks the checker
    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            locked <= 1'b0;
            errors <= '0;
        end else if (!enable || clear || !valid_q) begin
            locked <= 1'b0;
            errors <= '0;
        end else if (!locked) begin
            locked <= (count_q == 0) && nonzero_q;
        end else if (count_q != 0) begin
            errors <= (errors > 16'hffff - 16'(count_q)) ? 16'hffff : errors + 16'(count_q);
        end

endmodule
