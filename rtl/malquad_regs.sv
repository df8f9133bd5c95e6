module malquad_regs (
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

    output logic              enable,
    output logic              recal,
    output logic [9:0]        target,
    output logic signed [7:0] pull,
    output logic [9:0]        start_wait,
    output logic [9:0]        track_wait,
    output logic [7:0]        pullin_wait,
    output logic [5:0]        duty_settle,
    output logic [5:0]        quad_settle,
    output logic [3:0]        order_samples,
    output logic [3:0]        relock_wait,
    output logic [3:0]        votes,
    output logic [1:0]        step_limit,
    output logic              kv_positive,
    output logic [9:0]        input_timeout,
    output logic              bad_write,
    output logic              clear_bad_write,

    input  logic [4:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [4:0]  cause,
    input  logic [1:0]  steps_used,
    input  logic        flipped,
    input  logic        background,
    input  logic        calibrated,
    input  logic [3:0]  bank,
    input  logic [6:0]  trim,
    input  logic [3:0]  duty_i,
    input  logic [3:0]  duty_q,
    input  logic        swap_q,
    input  logic [9:0]  last_count,
    input  logic [15:0] lock_cycles
);

    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_TARGET = 8'h04;
    localparam logic [7:0] ADDR_PULL   = 8'h08;
    localparam logic [7:0] ADDR_WAIT   = 8'h0c;
    localparam logic [7:0] ADDR_DECIDE = 8'h10;
    localparam logic [7:0] ADDR_CONFIG = 8'h14;
    localparam logic [7:0] ADDR_STATUS = 8'h18;
    localparam logic [7:0] ADDR_CODES  = 8'h1c;
    localparam logic [7:0] ADDR_COUNT  = 8'h20;
    localparam logic [7:0] ADDR_TIME   = 8'h24;

    // target limits: 1.75 to 2.20 GHz of output, the bank's reach at tt
    localparam logic [9:0] TARGET_MIN = 10'd280;
    localparam logic [9:0] TARGET_MAX = 10'd352;

    logic access, write, known, legal;
    logic signed [31:0] pull_written;

    assign access       = psel && penable;
    assign write        = access && pwrite;
    assign pready       = 1'b1;
    assign pull_written = $signed(pwdata);

    // address decode and legal values
    always_comb begin
        known = 1'b1;
        legal = 1'b1;
        case (paddr)
            ADDR_CTRL:   legal = pwdata[31:2] == '0;
            ADDR_TARGET: legal = pwdata[31:10] == '0 && pwdata[9:0] >= TARGET_MIN && pwdata[9:0] <= TARGET_MAX;
            ADDR_PULL:   legal = pull_written >= -32 && pull_written <= 31;
            ADDR_WAIT:   legal = pwdata[31:28] == '0 && pwdata[9:0] != '0 && pwdata[19:10] != '0;
            ADDR_DECIDE: legal = pwdata[31:24] == '0 && pwdata[15:12] != '0 && pwdata[23:20] != '0;
            ADDR_CONFIG: legal = pwdata[31:14] == '0 && pwdata[3] == 1'b0 && pwdata[1:0] != 2'd3
                                 && pwdata[13:4] != '0;
            ADDR_STATUS: legal = pwdata[31:12] == '0 && pwdata[10:0] == '0;
            ADDR_CODES, ADDR_COUNT, ADDR_TIME: legal = 1'b0;
            default:     known = 1'b0;
        endcase
    end

    assign pslverr = access && (!known || (pwrite && !legal));

    // configuration
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            enable          <= 1'b0;
            recal           <= 1'b0;
            target          <= 10'd320;
            pull            <= 8'sd1;
            start_wait      <= 10'd100;
            track_wait      <= 10'd150;
            pullin_wait     <= 8'd20;
            duty_settle     <= 6'd11;
            // a bit-6 step reaches the comparator within half an LSB after 514 ns at ss (benches/qtrim_settle.sp)
            quad_settle     <= 6'd54;
            order_samples   <= 4'd3;
            relock_wait     <= 4'd0;
            votes           <= 4'd1;
            step_limit      <= 2'd2;
            kv_positive     <= 1'b0;
            input_timeout   <= 10'd200;
            bad_write       <= 1'b0;
            clear_bad_write <= 1'b0;
        end else begin
            recal           <= 1'b0;
            bad_write       <= 1'b0;
            clear_bad_write <= 1'b0;

            if (write && (!known || !legal))
                bad_write <= 1'b1;
            else if (write)
                case (paddr)
                    ADDR_CTRL: begin
                        enable <= pwdata[0];
                        recal  <= pwdata[1];
                    end
                    ADDR_TARGET: target <= pwdata[9:0];
                    ADDR_PULL:   pull <= pwdata[7:0];
                    ADDR_WAIT: begin
                        start_wait  <= pwdata[9:0];
                        track_wait  <= pwdata[19:10];
                        pullin_wait <= pwdata[27:20];
                    end
                    ADDR_DECIDE: begin
                        duty_settle   <= pwdata[5:0];
                        quad_settle   <= pwdata[11:6];
                        order_samples <= pwdata[15:12];
                        relock_wait   <= pwdata[19:16];
                        votes         <= pwdata[23:20];
                    end
                    ADDR_CONFIG: begin
                        step_limit    <= pwdata[1:0];
                        kv_positive   <= pwdata[2];
                        input_timeout <= pwdata[13:4];
                    end
                    ADDR_STATUS: clear_bad_write <= pwdata[11];
                    default: ;
                endcase
        end

    // read back
    always_comb begin
        prdata = '0;
        if (psel && !pwrite)
            case (paddr)
                ADDR_CTRL:   prdata = {31'd0, enable};
                ADDR_TARGET: prdata = {22'd0, target};
                ADDR_PULL:   prdata = {{24{pull[7]}}, pull};
                ADDR_WAIT:   prdata = {4'd0, pullin_wait, track_wait, start_wait};
                ADDR_DECIDE: prdata = {8'd0, votes, relock_wait, order_samples, quad_settle, duty_settle};
                ADDR_CONFIG: prdata = {18'd0, input_timeout, 1'b0, kv_positive, step_limit};
                ADDR_STATUS: prdata = {15'd0, background, calibrated, flipped, steps_used, cause, cal_fail, lock,
                                       state};
                ADDR_CODES:  prdata = {12'd0, swap_q, duty_q, duty_i, trim, bank};
                ADDR_COUNT:  prdata = {22'd0, last_count};
                ADDR_TIME:   prdata = {16'd0, lock_cycles};
                default:     prdata = '0;
            endcase
    end

endmodule
