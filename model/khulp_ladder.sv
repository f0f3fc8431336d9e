// ============================================================================
// khulp_ladder.sv  real-number model of the LDI ladder
// ============================================================================
`timescale 1ns / 1ps

module khulp_ladder #(
    // integrating capacitors (F)
    parameter real CI1   = 6.4e-12,
    parameter real CI2   = 6.4e-12,
    parameter real CI3   = 6.4e-12,

    // branch capacitors (F)
    parameter real C1IN  = 0.2e-12,
    parameter real C1D   = 0.2e-12,
    parameter real C1C   = 0.2e-12,
    parameter real C2A   = 0.4e-12,
    parameter real C2B   = 0.2e-12,
    parameter real C3A   = 0.4e-12,
    parameter real C3D   = 0.2e-12,

    // OTA DC gain (V/V) and output range about vcm (V)
    parameter real GAIN  = 2000.0,
    parameter real SWING = 1.1
) (
    input  logic clk,
    input  logic int_rst,
    input  real  vin,
    output real  v1,
    output real  v2,
    output real  v3
);

    // Node voltages are about vcm. p1 is clk high and p2 clk low, so each
    // integrator settles at the falling (p1) or rising (p2) edge.

    // ------------------------------------------------------------------------
    // Charge balance with a finite OTA gain
    // ------------------------------------------------------------------------
    // The virtual ground sits at -v/GAIN, so every plate on it keeps part of
    // its charge: CI grows by 1 + 1/GAIN and each branch adds C/GAIN.
    localparam real K = 1.0 + 1.0 / GAIN;

    function automatic real limit(input real v);
        return (v > SWING) ? SWING : ((v < -SWING) ? -SWING : v);
    endfunction

    // charge of the delayed branches, taken at the end of the other phase
    real q2a;
    real q3a;

    // ------------------------------------------------------------------------
    // End of p1: integrators 1 and 3
    // ------------------------------------------------------------------------
    always @(negedge clk) begin : p1_end
        real v1_next;
        real v3_next;

        if (int_rst) begin
            v1_next = 0.0;
            v3_next = 0.0;
        end else begin
            // integrator 1: input, damping (RS) and v2 coupling, all delay-free
            v1_next = limit((CI1 * K * v1 - C1IN * vin - C1C * v2)
                            / (CI1 * K + C1D + (C1IN + C1D + C1C) / GAIN));

            // integrator 3: v2 coupling (delayed) and damping (RL), delay-free
            v3_next = limit((CI3 * K * v3 + q3a)
                            / (CI3 * K + C3D + (C3A + C3D) / GAIN));
        end
        v1  <= v1_next;
        v3  <= v3_next;
        q2a <= C2A * v1_next;
    end

    // ------------------------------------------------------------------------
    // End of p2: integrator 2
    // ------------------------------------------------------------------------
    always @(posedge clk) begin : p2_end
        real v2_next;

        if (int_rst)
            v2_next = 0.0;
        else
            // integrator 2: v1 coupling (delayed) and v3 coupling, delay-free
            v2_next = limit((CI2 * K * v2 + q2a - C2B * v3)
                            / (CI2 * K + (C2A + C2B) / GAIN));
        v2  <= v2_next;
        q3a <= C3A * v2_next;
    end

    initial begin
        v1 = 0.0;
        v2 = 0.0;
        v3 = 0.0;
        q2a = 0.0;
        q3a = 0.0;
    end

endmodule
