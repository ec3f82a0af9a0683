// Brace-Rate CSA model

`timescale 1ns / 1ps

module csa_model #(
    parameter real v_per_fc = 1.0e-3
) (
    input  logic phir1,
    input  real  charge,
    output real  out
);

    // Hold the input charge while reset, then amplify what arrives after it
    real reference = 0.0;

    always @* if (phir1) reference = charge;

    assign out = phir1 ? 0.0 : v_per_fc * 1.0e15 * (charge - reference);

endmodule
