module malquad_logic (
    input  logic        refclk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        div,
    input  logic        order,
    input  logic        valid,
    input  logic        ck_ok,
    input  logic        cmp,

    output logic        en,
    output logic        inj_en,
    output logic        preset,
    output logic [3:0]  bank,
    output logic [6:0]  trim,
    output logic [3:0]  duty_i,
    output logic [3:0]  duty_q,
    output logic        swap_q,
    output logic        chop,
    output logic [2:0]  sel,
    output logic        cmpclk,
    output logic        lock,
    output logic        cal_fail
);

    typedef enum logic [4:0] {
        S_IDLE     = 5'd0,
        S_START    = 5'd1,
        S_COUNT    = 5'd2,
        S_SEARCH   = 5'd3,
        S_INJECT   = 5'd4,
        S_ORDER    = 5'd5,
        S_TRACK    = 5'd6,
        S_TAP_LOW  = 5'd7,
        S_TAP_HIGH = 5'd8,
        S_STEP     = 5'd9,
        S_DUTY_I   = 5'd10,
        S_DUTY_Q   = 5'd11,
        S_QUAD     = 5'd12,
        S_LOCKED   = 5'd13,
        S_LOST     = 5'd14,
        S_RELOCK   = 5'd15,
        S_FAIL     = 5'd16
    } state_t;

    localparam logic [1:0] OP_SAR  = 2'd0;
    localparam logic [1:0] OP_STEP = 2'd1;
    localparam logic [1:0] OP_TAP  = 2'd2;

    localparam logic [2:0] SEL_QUAD   = 3'd0;
    localparam logic [2:0] SEL_DUTY_I = 3'd1;
    localparam logic [2:0] SEL_DUTY_Q = 3'd2;
    localparam logic [2:0] SEL_LOW    = 3'd3;
    localparam logic [2:0] SEL_HIGH   = 3'd4;

    // cause bits
    localparam int RANGE    = 0;
    localparam int NO_INPUT = 1;
    localparam int TRIM_END = 2;
    localparam int WINDOW   = 3;
    localparam int BAD_REG  = 4;

    state_t state;

    // registers
    logic              enable, recal, kv_positive, bad_write, clear_bad_write;
    logic [9:0]        target, start_wait, track_wait, input_timeout;
    logic signed [7:0] pull;
    logic [7:0]        pullin_wait;
    logic [5:0]        duty_settle, quad_settle;
    logic [3:0]        order_samples, relock_wait, votes;
    logic [1:0]        step_limit;

    // the confirmed swap, and the outputs following the order latch
    logic swap_code, follow;

    // status
    logic [4:0]  cause;
    logic [1:0]  steps_used;
    logic        flipped, calibrated;
    logic [9:0]  last_count;
    logic [15:0] lock_cycles;

    // background trims after a flip
    logic        background, pass_moved;
    logic [2:0]  background_which, went_up, went_down;
    logic [5:0]  passes;

    malquad_regs regs (
        .refclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .recal, .target, .pull, .start_wait, .track_wait, .pullin_wait, .duty_settle,
        .quad_settle, .order_samples, .relock_wait, .votes, .step_limit, .kv_positive, .input_timeout,
        .bad_write, .clear_bad_write, .state(state), .lock, .cal_fail, .cause, .steps_used, .flipped,
        .background, .calibrated, .bank, .trim, .duty_i, .duty_q, .swap_q(swap_code), .last_count, .lock_cycles
    );

    // asynchronous inputs
    logic ck_ok_now, valid_now, order_stable, stable_order, order_restart;

    sync2 ck_ok_sync (.clk(refclk), .rst_n(rst_n), .d(ck_ok), .q(ck_ok_now));

    // the filter restarts while ck_ok is low, so a relock reads only samples taken after the input returned
    malquad_order order_filter (
        .refclk, .rst_n, .order, .valid, .samples(order_samples),
        .restart(order_restart || state == S_LOST), .valid_now, .stable(order_stable), .stable_order
    );

    // div counter
    logic       count_start, count_busy, count_done, count_timeout;
    logic [9:0] count;

    malquad_count counter (
        .refclk, .rst_n, .div, .start(count_start), .busy(count_busy), .done(count_done),
        .timeout(count_timeout), .count
    );

    // comparator decisions
    logic       trim_go, trim_abort, trim_busy, trim_done, trim_result, trim_apply, trim_at_end, trim_moved;
    logic       trim_rose, trim_no_up, trim_no_down;
    logic [1:0] trim_op;
    logic [2:0] trim_which;
    logic [5:0] trim_settle;
    logic [6:0] trim_code, trim_code_now;

    assign trim_settle   = trim_which == SEL_QUAD ? quad_settle : duty_settle;
    assign trim_code_now = trim_which == SEL_QUAD ? trim
                         : trim_which == SEL_DUTY_I ? {3'b000, duty_i} : {3'b000, duty_q};

    // a trim that has moved one way in the background never turns back, so it cannot dither about its null
    assign trim_no_up   = trim_op == OP_STEP && went_down[trim_which[1:0]];
    assign trim_no_down = trim_op == OP_STEP && went_up[trim_which[1:0]];

    malquad_trim decide (
        .refclk, .rst_n, .go(trim_go), .op(trim_op), .which(trim_which), .abort(trim_abort),
        .settle(trim_settle), .votes, .code_now(trim_code_now), .no_up(trim_no_up), .no_down(trim_no_down),
        .cmp, .busy(trim_busy), .done(trim_done), .result(trim_result), .apply(trim_apply), .code(trim_code),
        .at_end(trim_at_end), .moved(trim_moved), .rose(trim_rose), .sel, .chop, .cmpclk
    );

    // search: aim, bracket and the nearer code
    logic signed [11:0] aim, found, slow_under, fast_over;
    logic [3:0]  step_size, fast_code, slow_code;
    logic [9:0]  fast_count, slow_count;
    logic        fast_seen, slow_seen, issued;
    logic        above;
    logic        next_fast_seen, next_slow_seen;
    logic [3:0]  next_fast_code, next_slow_code;
    logic [9:0]  next_fast_count, next_slow_count;

    assign aim   = $signed({2'b00, target}) - 12'(pull);
    assign found = $signed({2'b00, count});
    assign above = found > aim;

    // the bracket after this window; frequency falls as the code rises
    always_comb begin
        next_fast_seen  = fast_seen;
        next_fast_code  = fast_code;
        next_fast_count = fast_count;
        next_slow_seen  = slow_seen;
        next_slow_code  = slow_code;
        next_slow_count = slow_count;
        if (above) begin
            next_fast_seen  = 1'b1;
            next_fast_code  = bank;
            next_fast_count = count;
        end else begin
            next_slow_seen  = 1'b1;
            next_slow_code  = bank;
            next_slow_count = count;
        end
    end

    assign fast_over  = $signed({2'b00, next_fast_count}) - aim;
    assign slow_under = aim - $signed({2'b00, next_slow_count});

    // timers
    logic [9:0] timer, no_clock;
    logic       calibrating;
    logic       accepted;
    logic       below_low;

    assign calibrating = state >= S_START && state <= S_QUAD;

    // sequencer
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            state            <= S_IDLE;
            en               <= 1'b0;
            inj_en           <= 1'b0;
            preset           <= 1'b1;
            bank             <= 4'd8;
            trim             <= 7'd64;
            duty_i           <= 4'd8;
            duty_q           <= 4'd8;
            swap_code        <= 1'b0;
            accepted         <= 1'b1;
            timer            <= '0;
            no_clock         <= '0;
            cause            <= '0;
            steps_used       <= '0;
            flipped          <= 1'b0;
            calibrated       <= 1'b0;
            lock_cycles      <= '0;
            step_size        <= '0;
            fast_seen        <= 1'b0;
            slow_seen        <= 1'b0;
            fast_code        <= '0;
            slow_code        <= '0;
            fast_count       <= '0;
            slow_count       <= '0;
            issued           <= 1'b0;
            below_low        <= 1'b0;
            trim_go          <= 1'b0;
            trim_op          <= OP_SAR;
            trim_which       <= SEL_QUAD;
            trim_abort       <= 1'b0;
            order_restart    <= 1'b0;
            background       <= 1'b0;
            background_which <= SEL_DUTY_I;
            pass_moved       <= 1'b0;
            passes           <= '0;
            went_up          <= '0;
            went_down        <= '0;
        end else begin
            trim_go       <= 1'b0;
            trim_abort    <= 1'b0;
            order_restart <= 1'b0;

            if (bad_write)
                cause[BAD_REG] <= 1'b1;
            else if (clear_bad_write)
                cause[BAD_REG] <= 1'b0;

            if (trim_apply)
                case (sel)
                    SEL_QUAD:   trim <= trim_code;
                    SEL_DUTY_I: duty_i <= trim_code[3:0];
                    SEL_DUTY_Q: duty_q <= trim_code[3:0];
                    default: ;
                endcase

            if (calibrating && lock_cycles != 16'hffff)
                lock_cycles <= lock_cycles + 16'd1;

            // no input: ck_ok low for the time-out while calibrating
            if (calibrating && !ck_ok_now)
                no_clock <= no_clock + 10'd1;
            else
                no_clock <= '0;

            if (!enable) begin
                state      <= S_IDLE;
                en         <= 1'b0;
                inj_en     <= 1'b0;
                preset     <= 1'b1;
                trim_abort <= trim_busy;
            end else if (recal || state == S_IDLE) begin
                state       <= S_START;
                en          <= 1'b1;
                inj_en      <= 1'b0;
                preset      <= 1'b1;
                timer       <= '0;
                cause[3:0]  <= '0;
                steps_used  <= '0;
                flipped     <= 1'b0;
                calibrated  <= 1'b0;
                lock_cycles <= '0;
                background  <= 1'b0;
                trim_abort  <= trim_busy;
            end else if (calibrating && no_clock >= input_timeout) begin
                state           <= S_FAIL;
                inj_en          <= 1'b0;
                preset          <= 1'b1;
                cause[NO_INPUT] <= 1'b1;
                trim_abort      <= trim_busy;
            end else
                case (state)
                    S_START:
                        if (timer >= start_wait) begin
                            bank      <= 4'd8;
                            step_size <= 4'd4;
                            fast_seen <= 1'b0;
                            slow_seen <= 1'b0;
                            issued    <= 1'b0;
                            state     <= S_COUNT;
                        end else
                            timer <= timer + 10'd1;

                    S_COUNT:
                        if (!issued) begin
                            issued <= !count_busy;
                        end else if (count_done) begin
                            issued <= 1'b0;
                            state  <= S_SEARCH;
                        end

                    S_SEARCH: begin
                        fast_seen  <= next_fast_seen;
                        fast_code  <= next_fast_code;
                        fast_count <= next_fast_count;
                        slow_seen  <= next_slow_seen;
                        slow_code  <= next_slow_code;
                        slow_count <= next_slow_count;
                        timer      <= '0;
                        if (count_timeout || count == '0) begin
                            state           <= S_FAIL;
                            cause[NO_INPUT] <= 1'b1;
                        end else if (step_size != '0) begin
                            bank      <= above ? bank + step_size : bank - step_size;
                            step_size <= step_size >> 1;
                            state     <= S_COUNT;
                        end else if (!next_slow_seen) begin
                            // every code counts above the aim, code 15 included
                            if (fast_over > 1) begin
                                state        <= S_FAIL;
                                cause[RANGE] <= 1'b1;
                            end else begin
                                bank   <= next_fast_code;
                                inj_en <= 1'b1;
                                state  <= S_INJECT;
                            end
                        end else if (!next_fast_seen) begin
                            // the bracket touches code 0, which the four windows never count
                            if (next_slow_code != 4'd0) begin
                                bank  <= 4'd0;
                                state <= S_COUNT;
                            end else if (slow_under > 1) begin
                                state        <= S_FAIL;
                                cause[RANGE] <= 1'b1;
                            end else begin
                                bank   <= 4'd0;
                                inj_en <= 1'b1;
                                state  <= S_INJECT;
                            end
                        end else begin
                            bank   <= fast_over < slow_under ? next_fast_code : next_slow_code;
                            inj_en <= 1'b1;
                            state  <= S_INJECT;
                        end
                    end

                    // injection on, vtune held at its preset
                    S_INJECT:
                        if (timer >= 10'(pullin_wait)) begin
                            timer         <= '0;
                            order_restart <= 1'b1;
                            state         <= S_ORDER;
                        end else
                            timer <= timer + 10'd1;

                    // tracking is released, and the duty trims run while it settles: they read the buffers'
                    // duty, which the cores' lock sets
                    S_ORDER:
                        if (order_stable && !order_restart) begin
                            accepted   <= stable_order;
                            swap_code  <= !stable_order;
                            preset     <= 1'b0;
                            timer      <= '0;
                            trim_go    <= 1'b1;
                            trim_op    <= OP_SAR;
                            trim_which <= SEL_DUTY_I;
                            state      <= S_DUTY_I;
                        end else if (timer >= input_timeout) begin
                            state           <= S_FAIL;
                            inj_en          <= 1'b0;
                            preset          <= 1'b1;
                            cause[NO_INPUT] <= 1'b1;
                        end else
                            timer <= timer + 10'd1;

                    // the taps are read once tracking has run track_wait cycles, the duty trims' included
                    S_TRACK:
                        if (timer >= track_wait) begin
                            trim_go    <= 1'b1;
                            trim_op    <= OP_TAP;
                            trim_which <= SEL_LOW;
                            state      <= S_TAP_LOW;
                        end else
                            timer <= timer + 10'd1;

                    S_TAP_LOW:
                        if (trim_done) begin
                            below_low  <= !trim_result;
                            trim_go    <= 1'b1;
                            trim_op    <= OP_TAP;
                            trim_which <= SEL_HIGH;
                            state      <= S_TAP_HIGH;
                        end

                    // outside the taps: freeze and preset first, then step the bank toward the middle
                    S_TAP_HIGH:
                        if (trim_done) begin
                            if (!below_low && !trim_result) begin
                                trim_go    <= 1'b1;
                                trim_op    <= OP_SAR;
                                trim_which <= SEL_QUAD;
                                state      <= S_QUAD;
                            end else if (steps_used >= step_limit
                                         || (below_low == kv_positive && bank == 4'd15)
                                         || (below_low != kv_positive && bank == 4'd0)) begin
                                state         <= S_FAIL;
                                inj_en        <= 1'b0;
                                preset        <= 1'b1;
                                cause[WINDOW] <= 1'b1;
                            end else begin
                                preset <= 1'b1;
                                state  <= S_STEP;
                            end
                        end

                    // the duty trims run again at the new code, so an end they met at this one is not kept
                    S_STEP: begin
                        bank            <= below_low == kv_positive ? bank + 4'd1 : bank - 4'd1;
                        steps_used      <= steps_used + 2'd1;
                        timer           <= '0;
                        cause[TRIM_END] <= 1'b0;
                        state           <= S_INJECT;
                    end

                    S_DUTY_I: begin
                        if (timer != 10'h3ff)
                            timer <= timer + 10'd1;
                        if (trim_done) begin
                            if (trim_at_end)
                                cause[TRIM_END] <= 1'b1;
                            trim_go    <= 1'b1;
                            trim_op    <= OP_SAR;
                            trim_which <= SEL_DUTY_Q;
                            state      <= S_DUTY_Q;
                        end
                    end

                    S_DUTY_Q: begin
                        if (timer != 10'h3ff)
                            timer <= timer + 10'd1;
                        if (trim_done) begin
                            if (trim_at_end)
                                cause[TRIM_END] <= 1'b1;
                            state <= S_TRACK;
                        end
                    end

                    S_QUAD:
                        if (trim_done) begin
                            if (trim_at_end)
                                cause[TRIM_END] <= 1'b1;
                            calibrated <= 1'b1;
                            state      <= S_LOCKED;
                        end

                    // tracking; the order is watched, and a flip is followed by trims one LSB at a time
                    S_LOCKED:
                        if (!ck_ok_now) begin
                            trim_abort <= trim_busy;
                            state      <= S_LOST;
                        end else if (order_stable && stable_order != accepted) begin
                            accepted         <= stable_order;
                            swap_code        <= !stable_order;
                            flipped          <= 1'b1;
                            background       <= 1'b1;
                            background_which <= SEL_DUTY_I;
                            passes           <= '0;
                            pass_moved       <= 1'b0;
                            went_up          <= '0;
                            went_down        <= '0;
                            trim_abort       <= trim_busy;
                        end else if (background && trim_done) begin
                            pass_moved <= pass_moved || trim_moved;
                            if (trim_moved && trim_rose)
                                went_up[trim_which[1:0]] <= 1'b1;
                            else if (trim_moved)
                                went_down[trim_which[1:0]] <= 1'b1;
                            if (background_which == SEL_DUTY_I)
                                background_which <= SEL_DUTY_Q;
                            else if (background_which == SEL_DUTY_Q)
                                background_which <= SEL_QUAD;
                            else begin
                                background_which <= SEL_DUTY_I;
                                pass_moved       <= 1'b0;
                                passes           <= passes + 6'd1;
                                if (!(pass_moved || trim_moved) || passes == 6'd63)
                                    background <= 1'b0;
                            end
                        end else if (background && !trim_busy && !trim_go) begin
                            trim_go    <= 1'b1;
                            trim_op    <= OP_STEP;
                            trim_which <= background_which;
                        end

                    S_LOST:
                        if (ck_ok_now) begin
                            timer <= '0;
                            state <= S_RELOCK;
                        end

                    // relock from the retained codes: pull-in, then the order is read again
                    S_RELOCK:
                        if (!ck_ok_now)
                            state <= S_LOST;
                        else if (timer < 10'(relock_wait)) begin
                            timer <= timer + 10'd1;
                            if (timer + 10'd1 == 10'(relock_wait))
                                order_restart <= 1'b1;
                        end else if (order_stable && !order_restart) begin
                            if (stable_order != accepted) begin
                                accepted         <= stable_order;
                                swap_code        <= !stable_order;
                                flipped          <= 1'b1;
                                background       <= 1'b1;
                                background_which <= SEL_DUTY_I;
                                passes           <= '0;
                                pass_moved       <= 1'b0;
                                went_up          <= '0;
                                went_down        <= '0;
                            end
                            state <= S_LOCKED;
                        end

                    S_FAIL: begin
                        inj_en <= 1'b0;
                        preset <= 1'b1;
                    end

                    default: state <= S_IDLE;
                endcase
        end

    assign cal_fail = |cause[3:0];

    // lock detector: windows run while tracking, and one that saw ck_ok low is dropped
    logic monitoring, spoiled, count_ok;

    assign monitoring = state >= S_TRACK && state <= S_RELOCK && state != S_STEP;
    assign count_start = state == S_COUNT ? !issued && !count_busy : monitoring && !count_busy;

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            spoiled    <= 1'b0;
            count_ok   <= 1'b0;
            last_count <= '0;
            lock       <= 1'b0;
        end else begin
            if (count_start)
                spoiled <= !monitoring;
            else if (!ck_ok_now || !monitoring)
                spoiled <= 1'b1;

            if (count_done && ((state == S_COUNT && issued) || !spoiled) && !count_timeout)
                last_count <= count;

            if (!monitoring)
                count_ok <= 1'b0;
            else if (count_done && !spoiled)
                count_ok <= !count_timeout && count <= target + 10'd1 && count + 10'd1 >= target;

            lock <= state == S_LOCKED && ck_ok_now && valid_now && order_stable && stable_order == accepted
                    && count_ok;
        end

    // output swap
    // After the order is accepted, swap_q follows the order latch through gates, so a core that flips
    // on relock is swapped within the latch's delay rather than after the synchroniser and filter,
    // whose read only confirms it. While ck_ok is low the confirmed code holds. The path from order
    // and ck_ok to swap_q is unclocked and needs a max-delay constraint.
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n)
            follow <= 1'b0;
        else
            follow <= monitoring;

    assign swap_q = follow && ck_ok ? !order : swap_code;

endmodule
