module malquad_count #(
    parameter int WINDOW = 512,
    parameter int TIMEOUT = 64
) (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       div,
    input  logic       start,
    output logic       busy,
    output logic       done,
    output logic       timeout,
    output logic [9:0] count
);

    // refclk side: the gate
    logic [9:0] gate_cycles;
    logic [6:0] wait_cycles;
    logic       gate, waiting;
    logic       done_toggle_div, done_toggle_ref, done_toggle_seen;

    // div side: counted by div itself
    logic       div_rst_n, gate_div, gate_div_last;
    logic [9:0] div_count, div_hold;

    reset_sync div_reset (.clk(div), .rst_n(rst_n), .rst_n_sync(div_rst_n));
    sync2 gate_sync (.clk(div), .rst_n(div_rst_n), .d(gate), .q(gate_div));
    sync2 done_sync (.clk(refclk), .rst_n(rst_n), .d(done_toggle_div), .q(done_toggle_ref));

    always_ff @(posedge div or negedge div_rst_n)
        if (!div_rst_n) begin
            gate_div_last   <= 1'b0;
            div_count       <= '0;
            div_hold        <= '0;
            done_toggle_div <= 1'b0;
        end else begin
            gate_div_last <= gate_div;
            if (gate_div && !gate_div_last)
                div_count <= 10'd1;
            else if (gate_div && div_count != 10'h3ff)
                div_count <= div_count + 10'd1;
            if (!gate_div && gate_div_last) begin
                div_hold        <= div_count;
                done_toggle_div <= ~done_toggle_div;
            end
        end

    // div_hold is stable for a whole window after its toggle is seen, so it is read without a synchroniser
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            gate             <= 1'b0;
            gate_cycles      <= '0;
            waiting          <= 1'b0;
            wait_cycles      <= '0;
            done             <= 1'b0;
            timeout          <= 1'b0;
            count            <= '0;
            done_toggle_seen <= 1'b0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;

            if (start && !busy) begin
                gate             <= 1'b1;
                gate_cycles      <= 10'(WINDOW - 1);
                done_toggle_seen <= done_toggle_ref;
            end else if (gate) begin
                if (gate_cycles == 0) begin
                    gate        <= 1'b0;
                    waiting     <= 1'b1;
                    wait_cycles <= 7'(TIMEOUT);
                end else
                    gate_cycles <= gate_cycles - 10'd1;
            end else if (waiting) begin
                if (done_toggle_ref != done_toggle_seen) begin
                    waiting          <= 1'b0;
                    done_toggle_seen <= done_toggle_ref;
                    count            <= div_hold;
                    done             <= 1'b1;
                end else if (wait_cycles == 0) begin
                    // no div edges: the handshake never returns
                    waiting <= 1'b0;
                    count   <= '0;
                    done    <= 1'b1;
                    timeout <= 1'b1;
                end else
                    wait_cycles <= wait_cycles - 7'd1;
            end
        end

    assign busy = gate || waiting;

endmodule
