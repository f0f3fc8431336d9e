// ============================================================================
// khulp_tone_tb.sv  sine through the ladder model, samples out
// ============================================================================
`timescale 1ns / 1ps

module khulp_tone_tb #(
    parameter real CI1       = 6.4e-12,
    parameter real CI2       = 6.4e-12,
    parameter real CI3       = 6.4e-12,
    parameter real C1IN      = 0.2e-12,
    parameter real C1D       = 0.2e-12,
    parameter real C1C       = 0.2e-12,
    parameter real C2A       = 0.4e-12,
    parameter real C2B       = 0.2e-12,
    parameter real C3A       = 0.4e-12,
    parameter real C3D       = 0.2e-12,
    parameter real GAIN      = 2000.0,
    parameter real SWING     = 1.1,
    parameter real FREQUENCY = 20.0e3,     // Hz
    parameter real AMPLITUDE = 1.0,        // V peak about vcm
    parameter real OFFSET    = 0.0,        // V about vcm
    parameter int  PERIODS   = 800         // clock periods after the release
);

    localparam real PERIOD_NS = 500.0;
    localparam real PI        = 3.14159265358979323846;

    logic clk     = 1'b0;
    logic int_rst = 1'b1;
    real  vin     = 0.0;
    real  v1;
    real  v2;
    real  v3;

    khulp_ladder #(
        .CI1(CI1), .CI2(CI2), .CI3(CI3),
        .C1IN(C1IN), .C1D(C1D), .C1C(C1C), .C2A(C2A), .C2B(C2B), .C3A(C3A), .C3D(C3D),
        .GAIN(GAIN), .SWING(SWING)
    ) ladder (
        .clk(clk), .int_rst(int_rst), .vin(vin), .v1(v1), .v2(v2), .v3(v3)
    );

    // ------------------------------------------------------------------------
    // Clock, release and input
    // ------------------------------------------------------------------------
    // The tone starts at a zero crossing at the release, as on the transistor
    // bench. The input is set 1 ns ahead of the falling edge that samples it.
    real release_ns;
    real sample_ns;

    initial begin
        $display("parameters %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e",
                 CI1, CI2, CI3, C1IN, C1D, C1C, C2A, C2B, C3A, C3D, GAIN, SWING,
                 FREQUENCY, AMPLITUDE, OFFSET);
        repeat (4) begin
            clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
            #(PERIOD_NS / 2);
        end
        int_rst    = 1'b0;
        release_ns = $realtime;

        repeat (PERIODS) begin
            clk = 1'b1;
            #(PERIOD_NS / 2 - 1.0);
            sample_ns = $realtime + 1.0 - release_ns;
            vin = OFFSET + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * sample_ns * 1.0e-9);
            #1.0 clk = 1'b0;
            #(PERIOD_NS / 2 - 1.0);
            $display("%0.3f %0.9e %0.9e %0.9e %0.9e", sample_ns, vin, v1, v2, v3);
            #1.0;
        end
        $finish;
    end

endmodule
