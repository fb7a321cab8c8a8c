// ----------------------------------------------------------------------------
// model_equations_tb.sv  Integrator coefficients and steps of the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_equations_tb;

    `include "model_params.svh"

    localparam real HALF = 0.5e9 / FCLK;

    logic clk = 1'b0, int_rst = 1'b1;
    real  vinp = VCM + 0.5 * VDIFF, vinn = VCM - 0.5 * VDIFF, vref = VREF;
    logic bitstream;
    real  y1_last, y2_last;

    dsm_model #(
        `include "model_overrides.svh"
    ) dut (
        .clk(clk), .pd(1'b0), .int_rst(int_rst), .test_sel(1'b0),
        .vinp(vinp), .vinn(vinn), .vref(vref), .bitstream(bitstream));

    always #(HALF) clk = !clk;

    // Each step line holds y1 and y2 before and after one falling CLK edge
    // and the decision d that the edge used.
    initial begin
        $display("settle1 = %.15e", dut.SETTLE1);
        $display("settle2 = %.15e", dut.SETTLE2);
        $display("g1 = %.15e", dut.G1);
        $display("g2 = %.15e", dut.G2);
        $display("p1 = %.15e", dut.P1);
        $display("p2 = %.15e", dut.P2);
        repeat (4) @(posedge clk);
        int_rst <= 1'b0;
        repeat (STEPS) begin
            y1_last = dut.y1;
            y2_last = dut.y2;
            @(negedge clk);
            #1;
            $display("step %.15e %.15e %.15e %.15e %.1f", y1_last, y2_last, dut.y1, dut.y2, dut.d);
        end
        $finish;
    end

endmodule
