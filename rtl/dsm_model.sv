// ----------------------------------------------------------------------------
// dsm_model.sv  Real-number model of the modulator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dsm_model #(
    // capacitors, per side (F)
    parameter real CS1               = 2.0e-12,
    parameter real CDAC1             = 1.667e-12,
    parameter real CINT1             = 10.0e-12,
    parameter real CS2               = 375.0e-15,
    parameter real CDAC2             = 125.0e-15,
    parameter real CINT2             = 625.0e-15,

    // test divider tap VTN/VREF
    parameter real TEST_RATIO        = 38.0 / 48.0,

    // OTAs (gain V/V, GBW Hz, beta in phi2, noise V^2/Hz differential at the input)
    parameter real OTA1_GAIN         = 1.0e4,
    parameter real OTA1_GBW          = 12.0e6,
    parameter real OTA1_BETA         = 0.77,
    parameter real OTA1_WHITE        = 0.0,
    parameter real OTA1_CORNER       = 0.0,
    parameter real OTA1_OFFSET       = 0.0,
    parameter real OTA2_GAIN         = 1.0e4,
    parameter real OTA2_GBW          = 12.0e6,
    parameter real OTA2_BETA         = 0.6,
    parameter real OTA2_WHITE        = 0.0,
    parameter real OTA2_CORNER       = 0.0,

    // comparator: the differential input at which the decision flips, and
    // the time from the rising CLK edge to the bit
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real COMPARATOR_DELAY  = 20.0e-9,

    // clock and phases (Hz, s)
    parameter real FCLK              = 2.048e6,
    parameter real T_SETTLE          = 235.0e-9,

    // noise
    parameter real TEMPERATURE       = 300.15,
    parameter bit  NOISE             = 1'b1,
    parameter int  SEED              = 1
) (
    input  logic clk,
    input  logic pd,
    input  logic int_rst,
    input  logic test_sel,
    input  real  vinp,
    input  real  vinn,
    input  real  vref,
    output logic bitstream
);

    localparam real PI    = 3.14159265358979;
    localparam real KB    = 1.380649e-23;
    localparam real KT    = KB * TEMPERATURE;

    // ------------------------------------------------------------------------
    // Integrator coefficients
    // ------------------------------------------------------------------------
    // A delaying SC integrator with finite gain A and feedback factor beta
    // gives y[n+1] = p*y[n] + g*(Cs/Cint)*(x - r), where g = 1/(1 + 1/(A*beta))
    // is the gain error and p = 1 - g*(Cs/Cint)/A the leak. Incomplete
    // single-pole settling in phi2 scales the step by 1 - exp(-T/tau).
    localparam real TAU1    = 1.0 / (2.0 * PI * OTA1_BETA * OTA1_GBW);
    localparam real TAU2    = 1.0 / (2.0 * PI * OTA2_BETA * OTA2_GBW);
    localparam real SETTLE1 = 1.0 - $exp(-T_SETTLE / TAU1);
    localparam real SETTLE2 = 1.0 - $exp(-T_SETTLE / TAU2);
    localparam real G1      = SETTLE1 / (1.0 + 1.0 / (OTA1_GAIN * OTA1_BETA));
    localparam real G2      = SETTLE2 / (1.0 + 1.0 / (OTA2_GAIN * OTA2_BETA));
    localparam real P1      = 1.0 - G1 * (CS1 / CINT1) / OTA1_GAIN;
    localparam real P2      = 1.0 - G2 * (CS2 / CINT2) / OTA2_GAIN;

    // ------------------------------------------------------------------------
    // Noise figures per sample (V rms, differential)
    // ------------------------------------------------------------------------
    // kT/C is taken once per phase on each side, so 4kT/C differential per
    // cycle. The OTA's white noise is sampled at the end of phi2 through the
    // closed-loop bandwidth, whose noise bandwidth is (pi/2)*beta*GBW.
    localparam real KTC1   = $sqrt(4.0 * KT / CS1);
    localparam real KTC2   = $sqrt(4.0 * KT / CS2);
    localparam real WHITE1 = $sqrt(OTA1_WHITE * 0.5 * PI * OTA1_BETA * OTA1_GBW);
    localparam real WHITE2 = $sqrt(OTA2_WHITE * 0.5 * PI * OTA2_BETA * OTA2_GBW);

    // Flicker noise is a sum of first-order lags, one per half decade from
    // 1 Hz. Lags of equal variance ln(r)*S*fc, spaced by r, add up to S*fc/f.
    localparam int  POLES     = 11;
    localparam real POLE_LOW  = 1.0;
    localparam real POLE_STEP = 3.16227766;
    localparam real FLICKER1  = $sqrt($ln(POLE_STEP) * OTA1_WHITE * OTA1_CORNER);
    localparam real FLICKER2  = $sqrt($ln(POLE_STEP) * OTA2_WHITE * OTA2_CORNER);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real    y1, y2;
    real    d;
    real    lag1 [0:POLES-1];
    real    lag2 [0:POLES-1];
    real    pole [0:POLES-1];
    integer seed;

    // unit normal deviate, Box-Muller
    function automatic real normal();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        u2 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    initial begin
        y1        = 0.0;
        y2        = 0.0;
        d         = -1.0;
        bitstream = 1'b0;
        seed      = SEED;
        for (int k = 0; k < POLES; k++) begin
            pole[k] = $exp(-2.0 * PI * POLE_LOW * (POLE_STEP ** k) / FCLK);
            lag1[k] = NOISE ? FLICKER1 * normal() : 0.0;
            lag2[k] = NOISE ? FLICKER2 * normal() : 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    // INT_RST and PD short both integrators and hold the SR latch at 0.
    always @(int_rst or pd) begin
        if (int_rst || pd) begin
            y1        = 0.0;
            y2        = 0.0;
            bitstream = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator, on phic
    // ------------------------------------------------------------------------
    // The bit follows the rising CLK edge by COMPARATOR_DELAY, clkgen's phic
    // delay and the decision together. The logic has moved INT_RST by then,
    // so the decision on the releasing edge is taken at y2 = 0.
    always @(posedge clk) begin
        #(COMPARATOR_DELAY * 1.0e9);
        if (!(int_rst || pd)) begin
            d         = (y2 > COMPARATOR_OFFSET) ? 1.0 : -1.0;
            bitstream = (d > 0.0);
        end
    end

    // ------------------------------------------------------------------------
    // Integrators, phi1 samples and phi2 transfer
    // ------------------------------------------------------------------------
    real u, x1, x2, fs1;

    always @(negedge clk) begin
        if (!(int_rst || pd)) begin
            // phi1 samples, taken as CLK falls
            u  = test_sel ? vref * (1.0 - TEST_RATIO) : (vinp - vinn);
            x1 = u + OTA1_OFFSET;
            x2 = y1;

            if (NOISE) begin
                x1 += KTC1 * normal() + WHITE1 * normal();
                x2 += KTC2 * normal() + WHITE2 * normal();
                for (int k = 0; k < POLES; k++) begin
                    lag1[k] = pole[k] * lag1[k] + $sqrt(1.0 - pole[k] ** 2) * FLICKER1 * normal();
                    lag2[k] = pole[k] * lag2[k] + $sqrt(1.0 - pole[k] ** 2) * FLICKER2 * normal();
                    x1 += lag1[k];
                    x2 += lag2[k];
                end
            end

            // phi2 transfer, DAC from the last decision
            fs1 = (CDAC1 / CS1) * vref;
            y1  = P1 * y1 + G1 * (CS1 / CINT1) * (x1 - d * fs1);
            y2  = P2 * y2 + G2 * ((CS2 / CINT2) * x2 - (CDAC2 / CINT2) * d * vref);
        end
    end

endmodule
