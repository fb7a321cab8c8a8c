// ----------------------------------------------------------------------------
// dsm_test.sv  Modulator sequencing and production test counter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dsm_test #(
    parameter int START_HOLD = 64,
    parameter int MODE_HOLD  = 32,
    parameter int WINDOW     = 256,
    parameter int PASS_LOW   = 152,
    parameter int PASS_HIGH  = 168
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test_en,
    input  logic       bitstream,
    output logic       int_rst,
    output logic       test_sel,
    output logic [8:0] test_count,
    output logic       test_pass
);

    // Input synchroniser
    // RST_N low and PD high assert the retimed stop at once and release it
    // two rising edges later, so a stopped clock cannot hide a power-down.
    logic       stop_async;
    logic [1:0] stop_sync;
    logic [1:0] mode_sync;
    logic       stop;
    logic       mode_in;

    assign stop_async = !rst_n || pd;

    always_ff @(posedge clk or posedge stop_async) begin
        if (stop_async) stop_sync <= 2'b11;
        else            stop_sync <= {stop_sync[0], 1'b0};
    end

    always_ff @(posedge clk or posedge stop_async) begin
        if (stop_async) mode_sync <= 2'b00;
        else            mode_sync <= {mode_sync[0], test_en};
    end

    assign stop    = stop_sync[1];
    assign mode_in = mode_sync[1];

    // Start-up and mode-change holds
    // INT_RST is a flop of its own so that a carry in the hold counter
    // cannot glitch it low.
    logic [6:0] hold, hold_next;
    logic       mode;

    always_comb begin
        if (stop)
            hold_next = 7'(START_HOLD);
        else if (mode_in != mode)
            hold_next = (hold > 7'(MODE_HOLD)) ? hold : 7'(MODE_HOLD);
        else if (hold != 0)
            hold_next = hold - 7'd1;
        else
            hold_next = hold;
    end

    always_ff @(posedge clk or posedge stop_async) begin
        if (stop_async) begin
            hold    <= 7'(START_HOLD);
            mode    <= 1'b0;
            int_rst <= 1'b1;
        end else begin
            hold    <= hold_next;
            mode    <= mode_in;
            int_rst <= stop || (hold_next != 0);
        end
    end

    assign test_sel = mode;

    // Count window on the falling edge
    // The first falling edge after release is skipped: the comparator's
    // latch leaves reset during that phi1, so its decision is not counted.
    logic       armed;
    logic [7:0] cycles;
    logic       done;
    logic [8:0] ones;

    always_ff @(negedge clk or posedge stop_async) begin
        if (stop_async) begin
            armed  <= 1'b0;
            cycles <= '0;
            done   <= 1'b0;
            ones   <= '0;
        end else if (int_rst) begin
            armed  <= 1'b0;
            cycles <= '0;
            done   <= 1'b0;
            ones   <= '0;
        end else if (!armed) begin
            armed <= 1'b1;
        end else if (!done) begin
            ones   <= ones + 9'(bitstream);
            cycles <= cycles + 8'd1;
            done   <= (cycles == 8'(WINDOW - 1));
        end
    end

    // Result, held until the next reset
    always_ff @(negedge clk or posedge stop_async) begin
        if (stop_async) begin
            test_count <= '0;
            test_pass  <= 1'b0;
        end else if (int_rst) begin
            test_count <= '0;
            test_pass  <= 1'b0;
        end else if (done) begin
            test_count <= ones;
            test_pass  <= (ones >= 9'(PASS_LOW)) && (ones <= 9'(PASS_HIGH));
        end
    end

endmodule
