module malquad_trim (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       go,
    input  logic [1:0] op,
    input  logic [2:0] which,
    input  logic       abort,
    input  logic [5:0] settle,
    input  logic [3:0] votes,
    input  logic [6:0] code_now,
    input  logic       no_up,
    input  logic       no_down,
    input  logic       cmp,
    output logic       busy,
    output logic       done,
    output logic       result,
    output logic       apply,
    output logic [6:0] code,
    output logic       at_end,
    output logic       moved,
    output logic       rose,
    output logic [2:0] sel,
    output logic       chop,
    output logic       cmpclk
);

    localparam logic [1:0] OP_SAR  = 2'd0;
    localparam logic [1:0] OP_STEP = 2'd1;
    localparam logic [1:0] OP_TAP  = 2'd2;

    localparam logic [2:0] SEL_QUAD = 3'd0;

    typedef enum logic [2:0] {IDLE, SETTLE, CLOCK, WAIT, READ} phase_t;

    phase_t     phase;
    logic [1:0] op_now;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [6:0] first;
    logic       vote;
    logic       cmp_now, high;
    logic [3:0] highs, taken;
    logic [4:0] highs_now;
    logic       last_vote, decision;
    logic       up;
    logic [6:0] top_code;
    logic [2:0] msb;
    logic [6:0] kept;
    logic [7:0] both;

    sync2 cmp_sync (.clk(refclk), .rst_n(rst_n), .d(cmp), .q(cmp_now));

    // qdet exchanges its comparator's inputs in chop state 1, so cmp inverts there; chop is held from
    // the settle count to the read, so the synchronised bit belongs to the chop state applied
    assign high = cmp_now ^ chop;

    // majority of the decisions taken at one code
    assign highs_now = {1'b0, highs} + {4'd0, high};
    assign last_vote = {1'b0, taken} + 5'd1 >= {1'b0, votes};
    assign decision  = {highs_now, 1'b0} > {2'b00, votes};

    // a high comparator means a positive error: the quadrature trim rises to null it, a duty trim falls
    assign up       = sel == SEL_QUAD ? decision : !decision;
    assign top_code = sel == SEL_QUAD ? 7'd127 : 7'd15;
    assign msb      = sel == SEL_QUAD ? 3'd6 : 3'd3;
    assign kept     = up ? code : code & ~(7'd1 << bit_index);
    assign both     = ({1'b0, first} + {1'b0, kept} + 8'd1) >> 1;
    assign busy     = phase != IDLE;

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            phase     <= IDLE;
            op_now    <= OP_SAR;
            sel       <= SEL_QUAD;
            chop      <= 1'b0;
            cmpclk    <= 1'b0;
            count     <= '0;
            bit_index <= '0;
            first     <= '0;
            vote      <= 1'b0;
            highs     <= '0;
            taken     <= '0;
            code      <= '0;
            done      <= 1'b0;
            result    <= 1'b0;
            apply     <= 1'b0;
            at_end    <= 1'b0;
            moved     <= 1'b0;
            rose      <= 1'b0;
        end else begin
            done  <= 1'b0;
            apply <= 1'b0;

            if (abort) begin
                phase  <= IDLE;
                chop   <= 1'b0;
                cmpclk <= 1'b0;
                highs  <= '0;
                taken  <= '0;
            end else
                case (phase)
                    IDLE:
                        if (go) begin
                            op_now <= op;
                            sel    <= which;
                            chop   <= 1'b0;
                            count  <= '0;
                            moved  <= 1'b0;
                            at_end <= 1'b0;
                            phase  <= SETTLE;
                            if (op == OP_SAR) begin
                                bit_index <= which == SEL_QUAD ? 3'd6 : 3'd3;
                                code      <= which == SEL_QUAD ? 7'd64 : 7'd8;
                                apply     <= 1'b1;
                            end else
                                code <= code_now;
                        end

                    SETTLE:
                        if (count >= settle) begin
                            cmpclk <= 1'b1;
                            count  <= '0;
                            phase  <= CLOCK;
                        end else
                            count <= count + 6'd1;

                    CLOCK: begin
                        cmpclk <= 1'b0;
                        phase  <= WAIT;
                    end

                    // cmp is valid a fixed time after cmpclk rises; read it once through the synchroniser
                    WAIT:
                        if (count == 6'd2)
                            phase <= READ;
                        else
                            count <= count + 6'd1;

                    READ:
                        if (!last_vote) begin
                            highs  <= highs_now[3:0];
                            taken  <= taken + 4'd1;
                            count  <= '0;
                            cmpclk <= 1'b1;
                            phase  <= CLOCK;
                        end else begin
                            highs <= '0;
                            taken <= '0;
                            count <= '0;
                            phase <= SETTLE;
                            case (op_now)
                                OP_TAP: begin
                                    result <= decision;
                                    done   <= 1'b1;
                                    phase  <= IDLE;
                                end

                                OP_STEP:
                                    if (!chop) begin
                                        vote <= up;
                                        chop <= 1'b1;
                                    end else begin
                                        chop  <= 1'b0;
                                        done  <= 1'b1;
                                        phase <= IDLE;
                                        rose  <= vote && up;
                                        if (vote && up && code != top_code && !no_up) begin
                                            code  <= code + 7'd1;
                                            apply <= 1'b1;
                                            moved <= 1'b1;
                                        end else if (!vote && !up && code != 7'd0 && !no_down) begin
                                            code  <= code - 7'd1;
                                            apply <= 1'b1;
                                            moved <= 1'b1;
                                        end
                                    end

                                default: begin
                                    apply <= 1'b1;
                                    if (bit_index != 3'd0) begin
                                        code      <= kept | (7'd1 << (bit_index - 3'd1));
                                        bit_index <= bit_index - 3'd1;
                                    end else if (!chop) begin
                                        // second search in the other chop state
                                        first     <= kept;
                                        chop      <= 1'b1;
                                        code      <= 7'd1 << msb;
                                        bit_index <= msb;
                                    end else begin
                                        // mean of the two searches, rounded up
                                        code   <= both[6:0];
                                        at_end <= both[6:0] == 7'd0 || both[6:0] == top_code;
                                        chop   <= 1'b0;
                                        done   <= 1'b1;
                                        phase  <= IDLE;
                                    end
                                end
                            endcase
                        end

                    default: phase <= IDLE;
                endcase
        end

endmodule
