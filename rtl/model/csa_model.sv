// Brace-Rate CSA model

`timescale 1ns / 1ps

module csa_model #(
    parameter real v_per_fc = 1.0e-3,
    parameter real square = 0.0,
    parameter real cube = 0.0
) (
    input  logic phir1,
    input  real  charge,
    output real  out
);

    // Hold the input charge while reset, then amplify what arrives after it
    real reference = 0.0;
    real linear;

    always @* if (phir1) reference = charge;

    assign linear = phir1 ? 0.0 : v_per_fc * 1.0e15 * (charge - reference);

    // Amplifier gain against output swing
    assign out = linear * (1.0 + square * linear + cube * linear * linear);

endmodule
