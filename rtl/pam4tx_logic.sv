`timescale 1ns / 1ps

module pam4tx_logic (
    input  logic        ck1g,
    input  logic        ck2g,
    input  logic        rstb,

    input  logic [31:0] word,
    output logic [47:0] d2g,

    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,

    output logic [3:0]  cal_sel,
    output logic        cal_swap,
    output logic [9:0]  ladder_code,
    output logic        ckcal,
    input  logic        cmp_out,
    output logic [5:0]  zpu,
    output logic [5:0]  zpd,
    output logic [5:0]  trim_selm_p,
    output logic [5:0]  trim_sell_p,
    output logic [5:0]  trim_pos_p,
    output logic [5:0]  trim_selm_n,
    output logic [5:0]  trim_sell_n,
    output logic [5:0]  trim_pos_n,
    output logic [3:0]  ffe_pre,
    output logic [4:0]  ffe_post
);

    localparam logic [2:0] RESET = 3'd0, READY = 3'd6, FAIL = 3'd7;

    logic rst1_n, rst2_n;

    reset_sync u_reset1 (.clk(ck1g), .rstb(rstb), .rst_n(rst1_n));
    reset_sync u_reset2 (.clk(ck2g), .rstb(rstb), .rst_n(rst2_n));

    // registers
    logic        start, autostart, data_prbs, run_in, gray, check_loop, check_enable, check_clear;
    logic        bypass, ckcal_force;
    logic [3:0]  ffe_pre_reg, nvote;
    logic [4:0]  ffe_post_reg;
    logic [7:0]  ckcal_half;
    logic [8:0]  span;
    logic [9:0]  pad_low, pad_high, swing_low, swing_high, mid_low, mid_high;
    logic [10:0] zcal_target;
    logic [5:0]  zpu_init, zpd_init;
    logic [4:0][15:0] timeout;
    logic [9:0]  repeats;
    logic        ovr_zpu_en, ovr_zpd_en, ovr_inner_en, ovr_outer_en, ovr_ladder_en, ovr_cal_en, ovr_swap;
    logic [5:0]  ovr_zpu, ovr_zpd, ovr_inner, ovr_outer;
    logic [9:0]  ovr_ladder;
    logic [3:0]  ovr_sel;

    // sequencer and decision engine
    logic [2:0]  state, cause, fail_state;
    logic        compression, outer_rail, inner_rail, rlm_low;
    logic [5:0]  seq_zpu, seq_zpd, seq_inner, seq_outer;
    logic [10:0] node_a;
    logic [11:0] offset_a, offset_b;
    logic [7:0][14:0] pad_level;
    logic [7:0][15:0] pad_offset;
    logic [3:0][10:0] outer_level;
    logic [31:0] decisions;
    logic        seq_run, req, req_swap;
    logic [1:0]  req_mode, req_level;
    logic [3:0]  req_sel;
    logic [9:0]  req_ladder;
    logic        done, above, ckcal_rise, decision, cmp_sampled;
    logic [9:0]  code_a, code_b;
    logic [3:0]  search_sel;
    logic        search_swap;
    logic [1:0]  hold_level;
    logic [9:0]  search_ladder;

    // data path
    logic [31:0] word_q, prbs_word, data_word, tx_word;
    logic        check_locked;
    logic [15:0] check_errors;

    logic_regs u_regs (
        .ck1g(ck1g), .rst_n(rst1_n),
        .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
        .start(start), .autostart(autostart), .data_prbs(data_prbs), .run_in(run_in), .gray(gray),
        .check_loop(check_loop), .check_enable(check_enable), .check_clear(check_clear),
        .bypass(bypass), .ckcal_force(ckcal_force),
        .ffe_pre(ffe_pre_reg), .ffe_post(ffe_post_reg), .nvote(nvote), .ckcal_half(ckcal_half),
        .span(span), .pad_low(pad_low), .pad_high(pad_high), .swing_low(swing_low),
        .swing_high(swing_high), .mid_low(mid_low), .mid_high(mid_high),
        .zcal_target(zcal_target), .zpu_init(zpu_init), .zpd_init(zpd_init), .timeout(timeout),
        .repeats(repeats),
        .ovr_zpu_en(ovr_zpu_en), .ovr_zpu(ovr_zpu), .ovr_zpd_en(ovr_zpd_en), .ovr_zpd(ovr_zpd),
        .ovr_inner_en(ovr_inner_en), .ovr_inner(ovr_inner),
        .ovr_outer_en(ovr_outer_en), .ovr_outer(ovr_outer),
        .ovr_ladder_en(ovr_ladder_en), .ovr_ladder(ovr_ladder),
        .ovr_cal_en(ovr_cal_en), .ovr_sel(ovr_sel), .ovr_swap(ovr_swap),
        .state(state), .cause(cause), .fail_state(fail_state), .compression(compression),
        .outer_rail(outer_rail), .inner_rail(inner_rail), .rlm_low(rlm_low), .cmp_sampled(cmp_sampled),
        .check_locked(check_locked), .check_errors(check_errors),
        .found_zpu(seq_zpu), .found_zpd(seq_zpd), .found_inner(seq_inner), .found_outer(seq_outer),
        .node_a(node_a), .offset_a(offset_a), .offset_b(offset_b),
        .pad_level(pad_level), .pad_offset(pad_offset), .outer_level(outer_level),
        .decisions(decisions)
    );

    cal_sequencer u_sequencer (
        .ck1g(ck1g), .rst_n(rst1_n),
        .start(start), .autostart(autostart), .bypass(bypass),
        .zcal_target(zcal_target), .zpu_init(zpu_init), .zpd_init(zpd_init), .span(span),
        .pad_low(pad_low), .pad_high(pad_high), .swing_low(swing_low), .swing_high(swing_high),
        .mid_low(mid_low), .mid_high(mid_high), .timeout(timeout),
        .repeats(repeats),
        .run(seq_run), .req(req), .req_mode(req_mode), .req_sel(req_sel), .req_swap(req_swap),
        .req_level(req_level), .req_ladder(req_ladder),
        .done(done), .above(above), .search_a(code_a), .search_b(code_b),
        .ckcal_rise(ckcal_rise), .decision(decision),
        .state(state), .cause(cause), .fail_state(fail_state), .compression(compression),
        .outer_rail(outer_rail), .inner_rail(inner_rail), .rlm_low(rlm_low),
        .zpu(seq_zpu), .zpd(seq_zpd), .trim_inner(seq_inner), .trim_outer(seq_outer),
        .node_a(node_a), .offset_a(offset_a), .offset_b(offset_b),
        .pad_level(pad_level), .pad_offset(pad_offset), .outer_level(outer_level),
        .decisions(decisions)
    );

    cal_search u_search (
        .ck1g(ck1g), .rst_n(rst1_n),
        .run(seq_run || ckcal_force), .half(ckcal_half), .nvote(nvote),
        .req(req), .req_mode(req_mode), .req_sel(req_sel), .req_swap(req_swap),
        .req_level(req_level), .req_ladder(req_ladder),
        .cmp_out(cmp_out),
        .ckcal(ckcal), .ckcal_rise(ckcal_rise), .decision(decision), .cmp_sampled(cmp_sampled),
        .sel(search_sel), .swap(search_swap), .level(hold_level), .ladder(search_ladder),
        .busy(), .done(done), .above(above), .code_a(code_a), .code_b(code_b)
    );

    // codes to the analog, each with its override
    assign zpu         = ovr_zpu_en ? ovr_zpu : seq_zpu;
    assign zpd         = ovr_zpd_en ? ovr_zpd : seq_zpd;
    assign cal_sel     = ovr_cal_en ? ovr_sel : search_sel;
    assign cal_swap    = ovr_cal_en ? ovr_swap : search_swap;
    assign ladder_code = ovr_ladder_en ? ovr_ladder : search_ladder;

    logic [5:0] selm, sell, pos_p, pos_n;

    trim_decode u_trim (
        .inner(ovr_inner_en ? ovr_inner : seq_inner),
        .outer(ovr_outer_en ? ovr_outer : seq_outer),
        .selm(selm), .sell(sell), .pos_p(pos_p), .pos_n(pos_n)
    );

    // the decoded trim and the FFE codes leave from flops; FFE only in READY
    always_ff @(posedge ck1g or negedge rst1_n)
        if (!rst1_n) begin
            trim_selm_p <= 6'b111111;
            trim_sell_p <= 6'b000000;
            trim_pos_p  <= 6'b000001;
            trim_selm_n <= 6'b111111;
            trim_sell_n <= 6'b000000;
            trim_pos_n  <= 6'b111110;
            ffe_pre     <= '0;
            ffe_post    <= '0;
        end else begin
            trim_selm_p <= selm;
            trim_sell_p <= sell;
            trim_pos_p  <= pos_p;
            trim_selm_n <= selm;
            trim_sell_n <= sell;
            trim_pos_n  <= pos_n;
            ffe_pre     <= (state == READY) ? ffe_pre_reg : 4'd0;
            ffe_post    <= (state == READY) ? ffe_post_reg : 5'd0;
        end

    // words: mission or PRBS in READY, the held level while calibrating, -3 otherwise
    prbs7_gen u_prbs (
        .ck1g(ck1g), .rst_n(rst1_n), .run(state == READY && data_prbs), .run_in(run_in),
        .out(prbs_word)
    );

    prbs7_check u_check (
        .ck1g(ck1g), .rst_n(rst1_n), .enable(check_enable), .clear(check_clear),
        .data(check_loop ? prbs_word : word_q), .locked(check_locked), .errors(check_errors)
    );

    // Gray: 00 -3, 01 -1, 11 +1, 10 +3
    wire [31:0] source_word = data_prbs ? prbs_word : word_q;

    always_comb
        for (int k = 0; k < 16; k++) begin
            data_word[2 * k + 1] = source_word[2 * k + 1];
            data_word[2 * k]     = source_word[2 * k] ^ (gray & source_word[2 * k + 1]);
        end

    always_ff @(posedge ck1g or negedge rst1_n)
        if (!rst1_n) begin
            word_q  <= '0;
            tx_word <= '0;
        end else begin
            word_q <= word;
            if (state == READY)                      tx_word <= data_word;
            else if (state == RESET || state == FAIL) tx_word <= '0;
            else                                     tx_word <= {16{hold_level}};
        end

    d2g_serializer u_serializer (
        .ck1g(ck1g), .ck2g(ck2g), .rst1_n(rst1_n), .rst2_n(rst2_n), .rstb(rstb),
        .tx_word(tx_word), .d2g(d2g)
    );

endmodule
