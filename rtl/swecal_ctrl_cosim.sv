// ---------------------------------------------------------------------------
// swecal_ctrl_cosim.sv  Vector wrapper of swecal_ctrl for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// One input and one output vector, because d_cosim maps ports by position
module swecal_ctrl_cosim (
    input  logic [14:0] inputs,
    output logic [23:0] outputs
);

    // The bridges give x between their thresholds, and Verilog counts both
    // 0->x and x->1 as rising edges, so x is read as 0 to keep one clock edge
    logic [14:0] levels;

    always_comb begin
        for (int index = 0; index < 15; index++) levels[index] = (inputs[index] === 1'b1);
    end

    swecal_ctrl ctrl (
        .clk       (levels[0]),
        .rst_n     (levels[1]),
        .decision  (levels[2]),
        .bias_ok   (levels[3]),
        .idle      (levels[4]),
        .recal     (levels[5]),
        .code_load (levels[6]),
        .code_in   (levels[14:7]),
        .trim      (outputs[7:0]),
        .round     (outputs[8]),
        .cal       (outputs[9]),
        .cal_reset (outputs[10]),
        .strobe    (outputs[11]),
        .bias_pd   (outputs[12]),
        .done      (outputs[13]),
        .busy      (outputs[14]),
        .at_limit  (outputs[15]),
        .code      (outputs[23:16])
    );

endmodule
