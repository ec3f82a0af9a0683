// Brace-Rate notch model

`timescale 1ns / 1ps

module notch_model #(
    parameter real gain = 1.0
) (
    input  logic strobe,
    input  logic sp,
    input  logic sm,
    input  logic xp,
    input  logic xm,
    input  real  in,
    output real  out
);

    real plus = 0.0;
    real minus = 0.0;
    logic sampling_plus = 1'b0;
    logic sampling_minus = 1'b0;
    logic transferring = 1'b0;

    initial out = 0.0;

    // Track while sampling, and output half the difference on a transfer
    always @(posedge strobe) begin
        if (sampling_plus) plus = in;
        if (sampling_minus) minus = in;
        if (transferring) out = gain * (plus - minus) / 2.0;
        sampling_plus = sp;
        sampling_minus = sm;
        transferring = xp || xm;
    end

endmodule
