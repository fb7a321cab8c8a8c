// ----------------------------------------------------------------------------
// dsm_logic_tb.sv  Self-checking testbench of the test logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dsm_logic_tb;

    localparam real HALF      = 244.140625;
    localparam real VCM       = 0.6;
    localparam int  PASS_LOW  = 152;
    localparam int  PASS_HIGH = 168;

    integer failures = 0;
    integer checks   = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (condition) begin
            $display("pass: %s", what);
        end else begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock, stoppable while low
    // ------------------------------------------------------------------------
    logic   clk       = 1'b0;
    bit     clk_run   = 1'b1;
    integer rises     = 0;

    always begin
        #(HALF);
        if (clk_run || clk) clk = !clk;
    end

    always @(posedge clk) rises++;

    // ------------------------------------------------------------------------
    // Chain under test: model and logic
    // ------------------------------------------------------------------------
    logic       rst_n = 1'b1, pd = 1'b1, test_en = 1'b0;
    logic       int_rst, test_sel, test_pass, bitstream;
    logic [8:0] test_count;
    real        vinp = VCM, vinn = VCM, vref = 0.6;

    dsm_model #(.NOISE(1'b0)) model (
        .clk(clk), .pd(pd), .int_rst(int_rst), .test_sel(test_sel),
        .vinp(vinp), .vinn(vinn), .vref(vref), .bitstream(bitstream));

    dsm_test dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .test_en(test_en), .bitstream(bitstream),
        .int_rst(int_rst), .test_sel(test_sel), .test_count(test_count), .test_pass(test_pass));

    // Ones counted here in the window, from the first falling edge after
    // release (skipped) on, to compare with TEST_COUNT.
    integer window_edge = 0;
    integer window_ones = 0;

    always @(negedge clk) begin
        if (int_rst) begin
            window_edge = 0;
            window_ones = 0;
        end else begin
            if (window_edge >= 1 && window_edge <= 256) window_ones += bitstream;
            window_edge++;
        end
    end

    // ------------------------------------------------------------------------
    // Probe logic with a set bitstream
    // ------------------------------------------------------------------------
    // The bit for falling edge k after release is 1 for k = 0 and for
    // k = 1 .. probe_ones, so a window early by one edge reads one more and
    // a window late by one edge reads one less.
    logic       probe_rst_n = 1'b0;
    logic       probe_int_rst, probe_sel, probe_pass;
    logic       probe_bit = 1'b0;
    logic [8:0] probe_count;
    integer     probe_ones  = 0;
    integer     probe_edge  = 0;

    dsm_test probe (
        .clk(clk), .rst_n(probe_rst_n), .pd(1'b0), .test_en(1'b1), .bitstream(probe_bit),
        .int_rst(probe_int_rst), .test_sel(probe_sel), .test_count(probe_count),
        .test_pass(probe_pass));

    always @(negedge clk) probe_edge = probe_int_rst ? 0 : probe_edge + 1;

    always @(posedge clk) begin
        #20;
        probe_bit = !probe_int_rst && (probe_edge == 0 || probe_edge <= probe_ones);
    end

    // ------------------------------------------------------------------------
    // Power-up with PD tied low
    // ------------------------------------------------------------------------
    logic       cold_rst_n = 1'b0;
    logic       cold_int_rst, cold_sel, cold_pass, cold_bit;
    logic [8:0] cold_count;
    integer     cold_release;
    integer     cold_hold;

    dsm_model #(.NOISE(1'b0)) cold_model (
        .clk(clk), .pd(1'b0), .int_rst(cold_int_rst), .test_sel(cold_sel),
        .vinp(vinp), .vinn(vinn), .vref(vref), .bitstream(cold_bit));

    dsm_test cold (
        .clk(clk), .rst_n(cold_rst_n), .pd(1'b0), .test_en(1'b0), .bitstream(cold_bit),
        .int_rst(cold_int_rst), .test_sel(cold_sel), .test_count(cold_count),
        .test_pass(cold_pass));

    initial begin
        repeat (4) @(posedge clk);
        @(negedge clk) cold_rst_n = 1'b1;
        cold_release = rises;
        for (int n = 0; n < 200 && cold_int_rst !== 1'b0; n++) @(posedge clk);
        #1;
        cold_hold = rises - cold_release;
        check(cold_int_rst === 1'b0 && cold_hold >= 64,
              $sformatf("power-up with PD tied low: window opens %0d clocks after RST_N release, no sooner than 64",
                        cold_hold));
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    integer mark, held, count_seen;
    bit     pass_seen, steady;

    // rising edges until INT_RST falls, bounded
    task automatic wait_release(output integer clocks);
        integer start;
        start = rises;
        for (int n = 0; n < 300 && int_rst !== 1'b0; n++) @(posedge clk);
        #1;
        clocks = (int_rst === 1'b0) ? rises - start : -1;
    endtask

    task automatic run_probe(input integer ones);
        probe_ones = ones;
        @(negedge clk) probe_rst_n = 1'b0;
        repeat (2) @(negedge clk);
        probe_rst_n = 1'b1;
        for (int n = 0; n < 500 && !(probe_int_rst === 1'b0 && probe_edge > 260); n++) @(negedge clk);
        check(probe_count == 9'(ones > 256 ? 256 : ones),
              $sformatf("window of 256 edges opening at INT_RST release reads %0d for %0d ones",
                        probe_count, ones));
        check(probe_pass == (ones >= PASS_LOW && ones <= PASS_HIGH),
              $sformatf("TEST_PASS is %0d for a count of %0d", probe_pass, probe_count));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        repeat (8) @(negedge clk);

        // hold after PD falls
        pd = 1'b0;
        wait_release(held);
        check(held >= 64 && held <= 67,
              $sformatf("INT_RST held %0d clocks after PD falls, 64 required", held));

        // hold after a TEST_EN change
        repeat (20) @(negedge clk);
        test_en = 1'b1;
        mark = rises;
        repeat (3) @(posedge clk);
        #1;
        check(int_rst === 1'b1, "INT_RST asserted within 3 clocks of TEST_EN rising");
        wait_release(held);
        held = rises - mark;
        check(test_sel === 1'b1, "TEST_SEL high after TEST_EN rises");
        check(held >= 32 && held <= 36,
              $sformatf("INT_RST held %0d clocks after TEST_EN rises, 32 required", held));

        // count of the test input
        for (int n = 0; n < 300 && window_edge < 259; n++) @(negedge clk);
        #1;
        count_seen = test_count;
        pass_seen  = test_pass;
        check(count_seen == window_ones,
              $sformatf("TEST_COUNT %0d equals the %0d ones of the window opening at INT_RST release",
                        count_seen, window_ones));
        check(count_seen >= PASS_LOW && count_seen <= PASS_HIGH,
              $sformatf("test input count %0d within 152 to 168", count_seen));
        check(count_seen >= 155 && count_seen <= 165,
              $sformatf("test input count %0d near 160", count_seen));
        check(pass_seen === 1'b1, "TEST_PASS high for the test input");

        // results held until the next reset
        steady = 1'b1;
        repeat (300) begin
            @(negedge clk);
            #1;
            if (test_count !== 9'(count_seen) || test_pass !== pass_seen) steady = 1'b0;
        end
        check(steady, "TEST_COUNT and TEST_PASS held for 300 clocks after the window");

        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #1;
        check(test_count === 9'd0 && test_pass === 1'b0, "TEST_COUNT and TEST_PASS cleared by RST_N");
        rst_n = 1'b1;
        wait_release(held);
        check(held >= 64, $sformatf("INT_RST held %0d clocks after RST_N release, 64 required", held));

        // window edges and pass limits, with a set bitstream
        run_probe(100);
        run_probe(151);
        run_probe(152);
        run_probe(168);
        run_probe(169);
        run_probe(300);

        // PD pulsed while CLK is stopped
        wait (clk === 1'b0);
        clk_run = 1'b0;
        #(4.0 * HALF);
        pd = 1'b1;
        #1;
        check(int_rst === 1'b1 && bitstream === 1'b0, "INT_RST asserted and BITSTREAM low by PD with CLK stopped");
        #1.0e6;
        pd = 1'b0;
        #1000;
        clk_run = 1'b1;
        mark = rises;
        repeat (5) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < 300 && int_rst !== 1'b0; n++) @(posedge clk);
        #1;
        held = rises - mark;
        check(int_rst === 1'b0 && held >= 64,
              $sformatf("integrators held %0d clocks after CLK restarts, 64 required", held));

        $display("checks %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
