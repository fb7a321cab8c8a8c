// ----------------------------------------------------------------------------
// model_sndr_tb.sv  Model bitstream for a sine input
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_sndr_tb;

    // model parameters and stimulus, written by tools/model_bench.py
    `include "model_params.svh"

    localparam real HALF = 0.5e9 / FCLK;
    localparam real PI   = 3.14159265358979;

    logic   clk = 1'b0, int_rst = 1'b1;
    real    vinp = VCM, vinn = VCM, vref = VREF;
    logic   bitstream;
    integer handle, n;

    dsm_model #(
        `include "model_overrides.svh"
    ) dut (
        .clk(clk), .pd(1'b0), .int_rst(int_rst), .test_sel(1'b0),
        .vinp(vinp), .vinn(vinn), .vref(vref), .bitstream(bitstream));

    always #(HALF) clk = !clk;

    // INT_RST is released on a rising edge; after WARMUP cycles the bit of
    // every falling CLK edge, where the logic samples it, is written out.
    initial begin
        handle = $fopen("sndr_bits.txt", "w");
        repeat (4) @(posedge clk);
        int_rst <= 1'b0;
        for (n = 0; n < WARMUP + SAMPLES; n++) begin
            vinp = VCM + 0.5 * AMPLITUDE * $sin(2.0 * PI * SIGNAL_BIN * n / SAMPLES);
            vinn = 2.0 * VCM - vinp;
            @(negedge clk);
            if (n >= WARMUP) $fwrite(handle, "%0d\n", bitstream);
        end
        $fclose(handle);
        $finish;
    end

endmodule
