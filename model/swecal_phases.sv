// ---------------------------------------------------------------------------
// swecal_phases.sv  Bench clock and switch phases of the stage
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_phases (
    input  logic long_amplify,
    output logic clk,
    output logic phi1,
    output logic phi1e,
    output logic phi2
);

    localparam real CLOCK_PERIOD = 100.0;
    localparam real CLOCK_SKEW   = 50.0;
    localparam real PHASE_START  = 200.0;
    localparam real AMPLIFY      = 100.0;
    localparam real LONG_AMPLIFY = 400.0;
    localparam real SAMPLE       = 95.0;
    localparam real GAP          = 2.5;
    localparam real EARLY        = 1.0;

    // 10 MHz clock
    initial begin
        clk = 1'b0;
        #(CLOCK_SKEW);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2.0) clk = 1'b0;
            #(CLOCK_PERIOD / 2.0);
        end
    end

    // phi2, then phi1 and phi1e, with the gaps between them
    initial begin
        {phi1, phi1e, phi2} = 3'b000;
        #(PHASE_START);
        forever begin
            phi2 = 1'b1;
            #(long_amplify === 1'b1 ? LONG_AMPLIFY : AMPLIFY) phi2 = 1'b0;
            #(GAP) {phi1, phi1e} = 2'b11;
            #(SAMPLE - EARLY) phi1e = 1'b0;
            #(EARLY) phi1 = 1'b0;
            #(GAP);
        end
    end

endmodule
