module malquad_order (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       order,
    input  logic       valid,
    input  logic [3:0] samples,
    input  logic       restart,
    output logic       valid_now,
    output logic       stable,
    output logic       stable_order
);

    logic       order_now;
    logic [3:0] run;

    sync2 order_sync (.clk(refclk), .rst_n(rst_n), .d(order), .q(order_now));
    sync2 valid_sync (.clk(refclk), .rst_n(rst_n), .d(valid), .q(valid_now));

    // run of equal valid samples
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            run          <= '0;
            stable_order <= 1'b0;
        end else if (restart || !valid_now)
            run <= '0;
        else if (run == '0 || order_now != stable_order) begin
            run          <= 4'd1;
            stable_order <= order_now;
        end else if (run != 4'hf)
            run <= run + 4'd1;

    assign stable = run >= samples;

endmodule
