`timescale 1ns / 1ps

// signed multiply and divide for the sequencer, one bit a ck1g cycle on one adder each, so that no
// multiplier or divider sits between two registers. A multiply takes |a| < 2^16 and the low 10 bits
// of |b| (the slopes, |b| <= 384), a divide takes |b| < 2^14 and gives the quotient truncated toward
// zero and saturated at 1023
module cal_arith (
    input  logic               ck1g,
    input  logic               rst_n,
    input  logic               start,
    input  logic               divide,
    input  logic signed [23:0] a,
    input  logic signed [15:0] b,
    output logic               busy,
    output logic               done,
    output logic signed [25:0] result
);

    logic        dividing, negative;
    logic [3:0]  count;
    logic [24:0] remainder, divisor;
    logic [25:0] product;
    logic [15:0] multiplicand;
    logic [9:0]  multiplier;
    logic [10:0] quotient;

    wire [23:0] a_abs = a[23] ? 24'(-a) : a;
    wire [15:0] b_abs = b[15] ? 16'(-b) : b;

    wire [25:0] product_next = {product[24:0], 1'b0} + (multiplier[9] ? {10'b0, multiplicand} : 26'd0);
    wire [25:0] trial        = {1'b0, remainder} - {1'b0, divisor};
    wire        fits         = !trial[25];
    wire [10:0] quotient_end = {quotient[9:0], fits};
    wire [9:0]  quotient_sat = quotient_end[10] ? 10'd1023 : quotient_end[9:0];

    // only the control and the result are reset; the working registers are loaded at start
    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            busy         <= 1'b0;
            done         <= 1'b0;
            dividing     <= 1'b0;
            negative     <= 1'b0;
            count        <= '0;
            result       <= '0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                busy         <= 1'b1;
                dividing     <= divide;
                negative     <= a[23] ^ b[15];
                count        <= divide ? 4'd10 : 4'd9;
                remainder    <= {1'b0, a_abs};
                divisor      <= {1'b0, b_abs[13:0], 10'b0};
                product      <= '0;
                multiplicand <= a_abs[15:0];
                multiplier   <= b_abs[9:0];
                quotient     <= '0;
            end else if (busy && dividing) begin
                // restoring: the divisor starts at 2^10 times its value and halves each cycle
                if (fits) remainder <= trial[24:0];
                divisor  <= divisor >> 1;
                quotient <= quotient_end;
                count    <= count - 4'd1;
                if (count == 4'd0) begin
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    result <= negative ? -(26'(quotient_sat)) : 26'(quotient_sat);
                end
            end else if (busy) begin
                product    <= product_next;
                multiplier <= multiplier << 1;
                count      <= count - 4'd1;
                if (count == 4'd0) begin
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    result <= negative ? -product_next : product_next;
                end
            end
        end

endmodule
