`timescale 1ns / 1ps

module logic_regs (
    input  logic        ck1g,
    input  logic        rst_n,

    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,

    // control
    output logic        start,
    output logic        autostart,
    output logic        data_prbs,
    output logic        run_in,
    output logic        gray,
    output logic        check_loop,
    output logic        check_enable,
    output logic        check_clear,
    output logic        bypass,
    output logic        ckcal_force,
    output logic [3:0]  ffe_pre,
    output logic [4:0]  ffe_post,
    output logic [3:0]  nvote,
    output logic [7:0]  ckcal_half,
    output logic [8:0]  span,
    output logic [9:0]  pad_low,
    output logic [9:0]  pad_high,
    output logic [9:0]  swing_low,
    output logic [9:0]  swing_high,
    output logic [9:0]  mid_low,
    output logic [9:0]  mid_high,
    output logic [10:0] zcal_target,
    output logic [5:0]  zpu_init,
    output logic [5:0]  zpd_init,
    output logic [4:0][15:0] timeout,
    output logic [9:0]  repeats,

    // overrides
    output logic        ovr_zpu_en,
    output logic [5:0]  ovr_zpu,
    output logic        ovr_zpd_en,
    output logic [5:0]  ovr_zpd,
    output logic        ovr_inner_en,
    output logic [5:0]  ovr_inner,
    output logic        ovr_outer_en,
    output logic [5:0]  ovr_outer,
    output logic        ovr_ladder_en,
    output logic [9:0]  ovr_ladder,
    output logic        ovr_cal_en,
    output logic [3:0]  ovr_sel,
    output logic        ovr_swap,

    // status and results
    input  logic [2:0]  state,
    input  logic [2:0]  cause,
    input  logic [2:0]  fail_state,
    input  logic        compression,
    input  logic        outer_rail,
    input  logic        inner_rail,
    input  logic        rlm_low,
    input  logic        cmp_sampled,
    input  logic        check_locked,
    input  logic [15:0] check_errors,
    input  logic [5:0]  found_zpu,
    input  logic [5:0]  found_zpd,
    input  logic [5:0]  found_inner,
    input  logic [5:0]  found_outer,
    input  logic [10:0] node_a,
    input  logic [11:0] offset_a,
    input  logic [11:0] offset_b,
    input  logic [7:0][14:0] pad_level,
    input  logic [7:0][15:0] pad_offset,
    input  logic [3:0][10:0] outer_level,
    input  logic [31:0] decisions
);

    localparam logic [2:0] RESET = 3'd0, READY = 3'd6, FAIL = 3'd7;

    // addresses
    localparam logic [5:0] A_CTRL = 6'h00, A_STATUS = 6'h01, A_CAUSE = 6'h02, A_FFE_PRE = 6'h03,
        A_FFE_POST = 6'h04, A_NVOTE = 6'h05, A_CKCAL = 6'h06, A_SPAN = 6'h07, A_PAD_LOW = 6'h08,
        A_PAD_HIGH = 6'h09, A_SWING_LOW = 6'h0a, A_SWING_HIGH = 6'h0b, A_MID_LOW = 6'h0c,
        A_MID_HIGH = 6'h0d, A_ZCAL_TARGET = 6'h0e, A_ZINIT = 6'h0f, A_TIMEOUT = 6'h10,
        A_REPEAT = 6'h15,
        A_OVR_ZPU = 6'h18, A_OVR_ZPD = 6'h19, A_OVR_INNER = 6'h1a, A_OVR_OUTER = 6'h1b,
        A_OVR_LADDER = 6'h1c, A_OVR_CAL = 6'h1d, A_FOUND_ZPU = 6'h20, A_FOUND_ZPD = 6'h21,
        A_FOUND_INNER = 6'h22, A_FOUND_OUTER = 6'h23, A_NODE_A = 6'h24, A_OFFSET_A = 6'h25,
        A_OFFSET_B = 6'h26, A_CHECK = 6'h27, A_PAD_LEVEL = 6'h28, A_PAD_OFFSET = 6'h30,
        A_OUTER_LEVEL = 6'h38, A_DEC_LOW = 6'h3c, A_DEC_HIGH = 6'h3d, A_ID = 6'h3f;

    localparam logic [15:0] ID = 16'h7a41;

    logic [15:0] ctrl;
    logic        error;

    assign autostart    = ctrl[1];
    assign data_prbs    = ctrl[2];
    assign run_in       = ctrl[3];
    assign gray         = ctrl[4];
    assign check_loop   = ctrl[5];
    assign check_enable = ctrl[6];
    assign bypass       = ctrl[8];
    assign ckcal_force  = ctrl[9];

    // a signed trim code is legal within +-16
    wire trim_ok = wdata[14:6] == 9'd0 && ($signed(wdata[5:0]) >= -6'sd16) && ($signed(wdata[5:0]) <= 6'sd16);

    // one-hot or no select
    wire sel_ok = wdata[3:0] == 4'b0000 || wdata[3:0] == 4'b0001 || wdata[3:0] == 4'b0010
               || wdata[3:0] == 4'b0100 || wdata[3:0] == 4'b1000;

    logic legal;

    // repeat counts as powers of two: LEVELS' inner and outer pads up to 16 times, each trim's pads
    // at its rails up to 4 times
    wire repeat_ok = wdata[15:10] == '0 && wdata[2:0] <= 3'd4 && wdata[5:3] <= 3'd4 && wdata[7:6] <= 2'd2
                  && wdata[9:8] <= 2'd2;

    // ckcal_half and nvote are refused while ckcal runs: a change within a ckcal period would let a
    // decision count before the ladder has settled. The repeat counts are refused then too, so that
    // no state's count changes under it
    wire ckcal_running = (state != RESET && state != READY && state != FAIL) || ckcal_force;

    always_comb begin
        legal = 1'b0;
        case (addr)
            A_CTRL:        legal = wdata[14:10] == '0;
            A_FFE_PRE:     legal = wdata <= 16'd10;
            A_FFE_POST:    legal = wdata <= 16'd18;
            A_NVOTE:       legal = wdata[0] && wdata <= 16'd15 && !ckcal_running;
            A_CKCAL:       legal = wdata >= 16'd2 && wdata <= 16'd255 && !ckcal_running;
            A_SPAN:        legal = wdata >= 16'd1 && wdata <= 16'd511;
            A_PAD_LOW, A_PAD_HIGH, A_SWING_LOW, A_SWING_HIGH, A_MID_LOW, A_MID_HIGH:
                           legal = wdata <= 16'd1023;
            A_ZCAL_TARGET: legal = wdata <= 16'd2046;
            A_ZINIT:       legal = wdata[15:14] == '0 && wdata[7:6] == '0;
            A_TIMEOUT, A_TIMEOUT + 6'd1, A_TIMEOUT + 6'd2, A_TIMEOUT + 6'd3, A_TIMEOUT + 6'd4:
                           legal = wdata != 16'd0;
            A_REPEAT:      legal = repeat_ok && !ckcal_running;
            A_OVR_ZPU, A_OVR_ZPD:
                           legal = wdata[14:6] == '0;
            A_OVR_INNER, A_OVR_OUTER:
                           legal = trim_ok;
            A_OVR_LADDER:  legal = wdata[14:10] == '0;
            A_OVR_CAL:     legal = wdata[14:5] == '0 && sel_ok;
            default:       legal = 1'b0;
        endcase
    end

    // writes: an illegal value or a read-only address changes nothing and sets the error bit
    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n) begin
            ctrl          <= 16'h000a;
            error         <= 1'b0;
            ffe_pre       <= '0;
            ffe_post      <= '0;
            nvote         <= 4'd7;
            ckcal_half    <= 8'd4;
            span          <= 9'd128;
            pad_low       <= 10'd154;
            pad_high      <= 10'd870;
            swing_low     <= 10'd154;
            swing_high    <= 10'd819;
            mid_low       <= 10'd461;
            mid_high      <= 10'd563;
            zcal_target   <= 11'd1024;
            zpu_init      <= 6'd32;
            zpd_init      <= 6'd32;
            // each state's cycles at nvote 15 and ckcal_half 2, with a quarter to spare
            timeout       <= {16'd2560, 16'd5120, 16'd21504, 16'd2048, 16'd2048};
            repeats       <= 10'h00c;
            {ovr_zpu_en, ovr_zpu}       <= '0;
            {ovr_zpd_en, ovr_zpd}       <= '0;
            {ovr_inner_en, ovr_inner}   <= '0;
            {ovr_outer_en, ovr_outer}   <= '0;
            {ovr_ladder_en, ovr_ladder} <= '0;
            {ovr_cal_en, ovr_swap, ovr_sel} <= '0;
            start         <= 1'b0;
            check_clear   <= 1'b0;
        end else begin
            start       <= 1'b0;
            check_clear <= 1'b0;
            if (we && !legal) begin
                error <= 1'b1;
            end else if (we) begin
                case (addr)
                    A_CTRL: begin
                        ctrl        <= {6'b0, wdata[9:8], 1'b0, wdata[6:1], 1'b0};
                        start       <= wdata[0];
                        check_clear <= wdata[7];
                        if (wdata[15]) error <= 1'b0;
                    end
                    A_FFE_PRE:     ffe_pre     <= wdata[3:0];
                    A_FFE_POST:    ffe_post    <= wdata[4:0];
                    A_NVOTE:       nvote       <= wdata[3:0];
                    A_CKCAL:       ckcal_half  <= wdata[7:0];
                    A_SPAN:        span        <= wdata[8:0];
                    A_PAD_LOW:     pad_low     <= wdata[9:0];
                    A_PAD_HIGH:    pad_high    <= wdata[9:0];
                    A_SWING_LOW:   swing_low   <= wdata[9:0];
                    A_SWING_HIGH:  swing_high  <= wdata[9:0];
                    A_MID_LOW:     mid_low     <= wdata[9:0];
                    A_MID_HIGH:    mid_high    <= wdata[9:0];
                    A_ZCAL_TARGET: zcal_target <= wdata[10:0];
                    A_ZINIT: begin
                        zpu_init <= wdata[5:0];
                        zpd_init <= wdata[13:8];
                    end
                    A_OVR_ZPU:     {ovr_zpu_en, ovr_zpu}       <= {wdata[15], wdata[5:0]};
                    A_OVR_ZPD:     {ovr_zpd_en, ovr_zpd}       <= {wdata[15], wdata[5:0]};
                    A_OVR_INNER:   {ovr_inner_en, ovr_inner}   <= {wdata[15], wdata[5:0]};
                    A_OVR_OUTER:   {ovr_outer_en, ovr_outer}   <= {wdata[15], wdata[5:0]};
                    A_OVR_LADDER:  {ovr_ladder_en, ovr_ladder} <= {wdata[15], wdata[9:0]};
                    A_OVR_CAL:     {ovr_cal_en, ovr_swap, ovr_sel} <= {wdata[15], wdata[4:0]};
                    A_TIMEOUT:          timeout[0] <= wdata;
                    A_TIMEOUT + 6'd1:   timeout[1] <= wdata;
                    A_TIMEOUT + 6'd2:   timeout[2] <= wdata;
                    A_TIMEOUT + 6'd3:   timeout[3] <= wdata;
                    A_TIMEOUT + 6'd4:   timeout[4] <= wdata;
                    A_REPEAT:           repeats    <= wdata[9:0];
                    default: ;
                endcase
            end
        end

    // reads
    logic [15:0] value;

    always_comb begin
        value = 16'h0000;
        case (addr)
            A_CTRL:        value = ctrl;
            A_STATUS:      value = {3'b0, rlm_low, check_locked, cmp_sampled, error, inner_rail, outer_rail,
                                    compression, state == FAIL, state == READY,
                                    state != READY && state != FAIL, state};
            A_CAUSE:       value = {9'b0, fail_state, 1'b0, cause};
            A_FFE_PRE:     value = {12'b0, ffe_pre};
            A_FFE_POST:    value = {11'b0, ffe_post};
            A_NVOTE:       value = {12'b0, nvote};
            A_CKCAL:       value = {8'b0, ckcal_half};
            A_SPAN:        value = {7'b0, span};
            A_PAD_LOW:     value = {6'b0, pad_low};
            A_PAD_HIGH:    value = {6'b0, pad_high};
            A_SWING_LOW:   value = {6'b0, swing_low};
            A_SWING_HIGH:  value = {6'b0, swing_high};
            A_MID_LOW:     value = {6'b0, mid_low};
            A_MID_HIGH:    value = {6'b0, mid_high};
            A_ZCAL_TARGET: value = {5'b0, zcal_target};
            A_ZINIT:       value = {2'b0, zpd_init, 2'b0, zpu_init};
            A_TIMEOUT:        value = timeout[0];
            A_TIMEOUT + 6'd1: value = timeout[1];
            A_TIMEOUT + 6'd2: value = timeout[2];
            A_TIMEOUT + 6'd3: value = timeout[3];
            A_TIMEOUT + 6'd4: value = timeout[4];
            A_REPEAT:      value = {6'b0, repeats};
            A_OVR_ZPU:     value = {ovr_zpu_en, 9'b0, ovr_zpu};
            A_OVR_ZPD:     value = {ovr_zpd_en, 9'b0, ovr_zpd};
            A_OVR_INNER:   value = {ovr_inner_en, 9'b0, ovr_inner};
            A_OVR_OUTER:   value = {ovr_outer_en, 9'b0, ovr_outer};
            A_OVR_LADDER:  value = {ovr_ladder_en, 5'b0, ovr_ladder};
            A_OVR_CAL:     value = {ovr_cal_en, 10'b0, ovr_swap, ovr_sel};
            A_FOUND_ZPU:   value = {10'b0, found_zpu};
            A_FOUND_ZPD:   value = {10'b0, found_zpd};
            A_FOUND_INNER: value = {{10{found_inner[5]}}, found_inner};
            A_FOUND_OUTER: value = {{10{found_outer[5]}}, found_outer};
            A_NODE_A:      value = {5'b0, node_a};
            A_OFFSET_A:    value = {{4{offset_a[11]}}, offset_a};
            A_OFFSET_B:    value = {{4{offset_b[11]}}, offset_b};
            A_CHECK:       value = check_errors;
            A_DEC_LOW:     value = decisions[15:0];
            A_DEC_HIGH:    value = decisions[31:16];
            A_ID:          value = ID;
            default:
                if (addr[5:3] == A_PAD_LEVEL[5:3])
                    value = {1'b0, pad_level[addr[2:0]]};
                else if (addr[5:3] == A_PAD_OFFSET[5:3])
                    value = 16'($signed(pad_offset[addr[2:0]]));
                else if (addr[5:2] == A_OUTER_LEVEL[5:2])
                    value = {5'b0, outer_level[addr[1:0]]};
        endcase
    end

    always_ff @(posedge ck1g or negedge rst_n)
        if (!rst_n)  rdata <= 16'h0000;
        else if (re) rdata <= value;

endmodule
