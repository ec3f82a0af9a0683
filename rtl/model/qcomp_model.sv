// Brace-Rate quadrature compensation matrix model

`timescale 1ns / 1ps

module qcomp_model #(
    parameter real unit = 15.625e-15,
    parameter real primary_v = 0.4,
    parameter real rate_angle = 57.1
) (
    input  real        angle,
    input  logic       qc_en,
    input  logic       qc_sign,
    input  logic [4:0] qc,
    output real        charge
);

    localparam real Pi = 3.141592653589793;
    real capacitance;
    real primary;

    // Primary in phase with the displacement, 90 degrees before the rate charge
    assign primary = primary_v * $cos((angle - rate_angle + 90.0) * Pi / 180.0);

    // qc_sign high couples primn into inp, which takes charge away from positive quadrature
    assign capacitance = qc_en ? (qc + 1) * unit : 0.0;
    assign charge = (qc_sign ? -1.0 : 1.0) * capacitance * primary;

endmodule
