`timescale 1ns / 1ps

module reset_tb;

    logic        refclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        div = 1'b0, order = 1'b0, valid = 1'b0, ck_ok = 1'b0, cmp = 1'b0;

    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        en, inj_en, preset, swap_q, chop, cmpclk, lock, cal_fail;
    logic [3:0]  bank, duty_i, duty_q;
    logic [5:0]  trim;
    logic [2:0]  sel;

    malquad_logic dut (.*);

    always #5 refclk = ~refclk;

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int found = 0;
        for (int k = 0; k < width; k++)
            if (value[k] === 1'bx || value[k] === 1'bz)
                found++;
        return found;
    endfunction

    // every output bit, during reset and after its release
    function automatic int unknowns();
        return unknown_bits(prdata, 32) + unknown_bits(pready, 1) + unknown_bits(pslverr, 1)
             + unknown_bits(en, 1) + unknown_bits(inj_en, 1) + unknown_bits(preset, 1)
             + unknown_bits(bank, 4) + unknown_bits(trim, 6) + unknown_bits(duty_i, 4)
             + unknown_bits(duty_q, 4) + unknown_bits(swap_q, 1) + unknown_bits(chop, 1)
             + unknown_bits(sel, 3) + unknown_bits(cmpclk, 1) + unknown_bits(lock, 1)
             + unknown_bits(cal_fail, 1);
    endfunction

    int during, after;

    initial begin
        repeat (3) @(posedge refclk);
        #1 during = unknowns();
        rst_n = 1'b1;
        repeat (5) @(posedge refclk);
        #1 after = unknowns();
        $display("unknown output bits: %0d in reset, %0d after release", during, after);
        $display("reset_unknowns = %0d", during > after ? during : after);
        $finish;
    end

endmodule
