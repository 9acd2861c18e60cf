// ---------------------------------------------------------------------------
// swecal_ctrl_cosim.sv  Vector wrapper of swecal_ctrl for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// One input and one output vector, because d_cosim maps ports by position
module swecal_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [13:0] outputs
);

    swecal_ctrl ctrl (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .decision  (inputs[2]),
        .bias_ok   (inputs[3]),
        .trim      (outputs[7:0]),
        .round     (outputs[8]),
        .cal       (outputs[9]),
        .cal_reset (outputs[10]),
        .strobe    (outputs[11]),
        .bias_pd   (outputs[12]),
        .done      (outputs[13])
    );

endmodule
