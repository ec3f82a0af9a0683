// Brace-Rate bench sensor model

`timescale 1ns / 1ps

module sensor_model #(
    parameter real electrode_swing = 9.0e-15,
    parameter real full_scale_dps = 300.0,
    parameter real proof_mass_v = 8.75,
    parameter real input_cm = 0.6,
    parameter real rate_angle = 57.1
) (
    input  real angle,
    input  real rate_dps,
    input  real quad_dps,
    output real charge
);

    // Differential charge per deg/s: both electrodes move by the swing, in opposition
    localparam real Pi = 3.141592653589793;
    real per_dps;
    assign per_dps = 2.0 * electrode_swing / full_scale_dps * (proof_mass_v - input_cm);

    // Rate peaks at rate_angle, quadrature 90 degrees earlier
    assign charge = per_dps * (rate_dps * $cos((angle - rate_angle) * Pi / 180.0)
                               + quad_dps * $cos((angle - rate_angle + 90.0) * Pi / 180.0));

endmodule
