module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);

    sync2 #(.RESET_VALUE(1'b0)) release_sync (
        .clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_n_sync)
    );

endmodule
