// ----------------------------------------------------------------------------
// model_count_tb.sv  Model count of the test input
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_count_tb;

    // model parameters and stimulus, written by tools/model_bench.py
    `include "model_params.svh"

    localparam real HALF = 0.5e9 / FCLK;

    logic       clk = 1'b0, rst_n = 1'b1, pd = 1'b1, test_en = 1'b0;
    logic       int_rst, test_sel, test_pass, bitstream;
    logic [8:0] test_count;
    real        vinp = VCM, vinn = VCM, vref = VREF;

    dsm_model #(
        `include "model_overrides.svh"
    ) dut (
        .clk(clk), .pd(pd), .int_rst(int_rst), .test_sel(test_sel),
        .vinp(vinp), .vinn(vinn), .vref(vref), .bitstream(bitstream));

    dsm_test logic_under_test (
        .clk(clk), .rst_n(rst_n), .pd(pd), .test_en(test_en), .bitstream(bitstream),
        .int_rst(int_rst), .test_sel(test_sel), .test_count(test_count), .test_pass(test_pass));

    always #(HALF) clk = !clk;

    // tester order, through dsm_test, so the window is the one the chip counts
    initial begin
        repeat (4) @(negedge clk);
        pd      = 1'b0;
        test_en = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (400) @(negedge clk);
        $display("count %0d pass %0d", test_count, test_pass);
        $finish;
    end

endmodule
