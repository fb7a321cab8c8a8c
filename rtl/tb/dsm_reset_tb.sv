// ----------------------------------------------------------------------------
// dsm_reset_tb.sv  Known outputs of the test logic after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dsm_reset_tb;

    localparam real HALF = 244.140625;

    logic       clk = 1'b0;
    logic       rst_n, pd, test_en;
    logic       int_rst, test_sel, test_pass, bitstream;
    logic [8:0] test_count;
    real        vinp = 0.6, vinn = 0.6, vref = 0.6;

    dsm_model #(.NOISE(1'b0)) model (
        .clk(clk), .pd(pd), .int_rst(int_rst), .test_sel(test_sel),
        .vinp(vinp), .vinn(vinn), .vref(vref), .bitstream(bitstream));

    dsm_test dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .test_en(test_en), .bitstream(bitstream),
        .int_rst(int_rst), .test_sel(test_sel), .test_count(test_count), .test_pass(test_pass));

    always #(HALF) clk = !clk;

    // Every output bit that is X or Z at any sample after reset counts once.
    logic [11:0] outputs, unknown = '0;

    assign outputs = {int_rst, test_sel, test_pass, test_count};

    task automatic sample(input string where);
        for (int k = 0; k < 12; k++) begin
            if ($isunknown(outputs[k]) && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("unknown output bit %0d %s", k, where);
            end
        end
    endtask

    // Tester order: supply up with PD high and RST_N low, then PD low,
    // TEST_EN high and RST_N released.
    initial begin
        rst_n   = 1'b0;
        pd      = 1'b1;
        test_en = 1'b0;
        repeat (4) @(negedge clk);
        sample("with RST_N low and PD high");
        pd      = 1'b0;
        test_en = 1'b1;
        repeat (4) @(negedge clk);
        sample("with RST_N low and PD low");
        rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk);
            #1;
            sample("after RST_N release");
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
