// Brace-Rate CDS and gated integrator model

`timescale 1ns / 1ps

module integrator_model #(
    parameter real step_s = 1.0 / (32 * 16 * 5.7e3),
    parameter real r_mid = 11.24e6,
    parameter real ccds = 56.0e-12,
    parameter real far_cap = 0.0,
    parameter real cint_300 = 3.34e-12,
    parameter real cint_75 = 0.835e-12,
    parameter real square_300 = 0.0,
    parameter real cube_300 = 0.0,
    parameter real square_75 = 0.0,
    parameter real cube_75 = 0.0
) (
    input  logic       strobe,
    input  logic       phir2,
    input  logic       phii,
    input  logic       range75,
    input  logic [4:0] trim,
    input  real        in,
    output real        out
);

    // Trim law and range
    real resistance, cint, square, cube, half_droop, coupling;
    assign resistance = r_mid * (1.0 + 0.02 * (trim - 16.0));
    assign cint = range75 ? cint_75 : cint_300;
    assign square = range75 ? square_75 : square_300;
    assign cube = range75 ? cube_75 : cube_300;

    // The resistor line's own capacitance loads the far plate, which divides the input with Ccds
    // and lengthens the droop. The charge that the line holds at the end of the window still reaches
    // Cint once the clamp closes, so the integral takes R alone.
    assign coupling = ccds / (ccds + far_cap);
    assign half_droop = step_s / (2.0 * resistance * (ccds + far_cap));

    // Far plate of Ccds against the summing node, and the integrated charge as a voltage
    real far = 0.0;
    real last_in = 0.0;
    real state = 0.0;
    real next_far;
    logic clamped = 1'b1;
    logic resetting = 1'b1;

    // Update from the phases of the step that just ended, by the trapezoidal rule.
    // The far plate follows the input through Ccds and droops through R.
    always @(posedge strobe) begin
        if (clamped) begin
            far = 0.0;
        end else begin
            next_far = ((1.0 - half_droop) * far + coupling * (in - last_in)) / (1.0 + half_droop);
            state = state + step_s * (far + next_far) / (2.0 * resistance * cint);
            far = next_far;
        end
        if (resetting) state = 0.0;
        last_in = in;
        clamped = phir2;
        resetting = phii;
    end

    // Amplifier gain against output swing
    assign out = state * (1.0 + square * state + cube * state * state);

endmodule
