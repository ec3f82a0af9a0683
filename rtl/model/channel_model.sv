// Brace-Rate channel model

`timescale 1ns / 1ps

// Block parameters default to the model bench's block runs at tt
module channel_model #(
    parameter real drive_hz = 5.7e3,
    parameter real rate_angle = 57.1,
    parameter real input_cm = 0.604,
    parameter real csa_v_per_fc = 0.99833e-3,
    parameter real csa_square = -1.52e-5,
    parameter real csa_cube = -2.14e-4,
    parameter real r_mid = 11.148e6,
    parameter real ccds = 56.086e-12,
    parameter real far_cap = 0.7626e-12,
    parameter real cint_300 = 3.3457e-12,
    parameter real cint_75 = 0.84282e-12,
    parameter real int_square_300 = -2.16e-4,
    parameter real int_cube_300 = 6.15e-4,
    parameter real int_square_75 = -3.94e-3,
    parameter real int_cube_75 = 1.369e-2,
    parameter real notch_gain = 0.99942,
    parameter real qc_unit = 15.625e-15,
    parameter real primary_v = 0.4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range75,
    input  logic [4:0] trim,
    input  logic       qc_en,
    input  logic       qc_sign,
    input  logic [4:0] qc,
    input  real        rate_dps,
    input  real        quad_dps,
    output real        rate_v,
    output real        quad_v,
    output logic       drdy
);

    localparam int StepsPerClock = 16;
    localparam int ClocksPerDrive = 32;
    localparam real StepSeconds = 1.0 / (ClocksPerDrive * StepsPerClock * drive_hz);
    localparam real StepDegrees = 360.0 / (ClocksPerDrive * StepsPerClock);

    // Phase sequencer
    logic phir1, phir2, phii, cm1, cm2;
    logic rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb;
    logic quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb;

    sequencer phases (.*);

    // Drive angle in steps, locked to clk
    // Frame clock 0, the third rising edge after a release, is drive angle zero, as when rst_n is
    // released in step with the drive.
    int drive_step = 0;
    int edges_since_release = 0;
    real angle;
    assign angle = StepDegrees * drive_step;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges_since_release <= 0;
        else if (edges_since_release < 3) edges_since_release <= edges_since_release + 1;
    end

    // Steps inside each clock period, timed from the period last measured.
    // The strobe comes an eighth of a step after each step so that it sees the phases of the edge at the step.
    realtime period = 1.0e9 / (ClocksPerDrive * drive_hz);
    realtime last_edge = 0.0;
    logic strobe = 1'b0;

    initial forever begin
        @(posedge clk);
        if (last_edge > 0.0) period = $realtime - last_edge;
        last_edge = $realtime;
        for (int step = 0; step < StepsPerClock; step++) begin
            if (step == 0)
                drive_step = edges_since_release == 2 ? 0 : (drive_step + 1) % (ClocksPerDrive * StepsPerClock);
            else
                drive_step = drive_step + 1;
            #(period / StepsPerClock / 8) strobe = 1'b1;
            #(period / StepsPerClock / 8) strobe = 1'b0;
            if (step < StepsPerClock - 1) #(period / StepsPerClock * 3 / 4);
        end
    end

    // Sensor and quadrature matrix
    real sensor_charge, matrix_charge;

    sensor_model #(.input_cm(input_cm), .rate_angle(rate_angle)) sensor (
        .angle, .rate_dps, .quad_dps, .charge(sensor_charge)
    );

    qcomp_model #(.unit(qc_unit), .primary_v(primary_v), .rate_angle(rate_angle)) matrix (
        .angle, .qc_en, .qc_sign, .qc, .charge(matrix_charge)
    );

    // CSA
    real csa_charge, csa_out;
    assign csa_charge = sensor_charge + matrix_charge;

    csa_model #(.v_per_fc(csa_v_per_fc), .square(csa_square), .cube(csa_cube)) csa (
        .phir1, .charge(csa_charge), .out(csa_out)
    );

    // Integrator, with the CSA outputs crossed
    real integrator_in, integrator_out;
    assign integrator_in = -csa_out;

    integrator_model #(
        .step_s(StepSeconds), .r_mid(r_mid), .ccds(ccds), .far_cap(far_cap),
        .cint_300(cint_300), .cint_75(cint_75),
        .square_300(int_square_300), .cube_300(int_cube_300), .square_75(int_square_75), .cube_75(int_cube_75)
    ) integrator (
        .strobe, .phir2, .phii, .range75, .trim, .in(integrator_in), .out(integrator_out)
    );

    // Notches
    notch_model #(.gain(notch_gain)) rate_notch (
        .strobe, .sp(rate_sp), .sm(rate_sm), .xp(rate_xp), .xm(rate_xm), .in(integrator_out), .out(rate_v)
    );

    notch_model #(.gain(notch_gain)) quad_notch (
        .strobe, .sp(quad_sp), .sm(quad_sm), .xp(quad_xp), .xm(quad_xm), .in(integrator_out), .out(quad_v)
    );

endmodule
