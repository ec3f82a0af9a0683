// Channel model sweep

`timescale 1ns / 1ps

module model_sweep_tb #(
    parameter real drive_hz = 5.7e3,
    parameter real rate_angle = 57.1,
    parameter real input_cm = 0.604,
    parameter real csa_v_per_fc = 0.99833e-3,
    parameter real csa_square = -1.52e-5,
    parameter real csa_cube = -2.14e-4,
    parameter real r_mid = 11.403e6,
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
);

    localparam real Period = 1.0e9 / (32 * drive_hz);
    // Three rate updates after a change: both windows behind the last one see the new input
    localparam int SettleFlags = 6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range75 = 1'b0;
    logic [4:0] trim = 5'd12;
    logic qc_en = 1'b0;
    logic qc_sign = 1'b0;
    logic [4:0] qc = 5'd0;
    real rate_dps = 0.0;
    real quad_dps = 0.0;
    real rate_v, quad_v;
    logic drdy;

    channel_model #(
        .drive_hz(drive_hz), .rate_angle(rate_angle), .input_cm(input_cm), .csa_v_per_fc(csa_v_per_fc),
        .csa_square(csa_square), .csa_cube(csa_cube),
        .r_mid(r_mid), .ccds(ccds), .far_cap(far_cap), .cint_300(cint_300), .cint_75(cint_75),
        .int_square_300(int_square_300), .int_cube_300(int_cube_300),
        .int_square_75(int_square_75), .int_cube_75(int_cube_75),
        .notch_gain(notch_gain), .qc_unit(qc_unit), .primary_v(primary_v)
    ) dut (.*);

    always #(Period / 2) clk = !clk;

    int file, found, points, value;
    string path;
    real rate_in, quad_in;

    initial begin
        // Static pins
        if ($value$plusargs("trim=%d", value)) trim = value;
        if ($value$plusargs("range75=%d", value)) range75 = value;
        if ($value$plusargs("qc_en=%d", value)) qc_en = value;
        if ($value$plusargs("qc_sign=%d", value)) qc_sign = value;
        if ($value$plusargs("qc=%d", value)) qc = value;
        if (!$value$plusargs("points=%s", path)) begin
            $display("model_sweep_tb: no +points=FILE");
            $finish(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model_sweep_tb: cannot open %s", path);
            $finish(1);
        end

        // Release near a falling edge
        #(2.3 * Period) rst_n = 1'b1;

        // Hold each point until its outputs have settled
        points = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%f %f\n", rate_in, quad_in);
            if (found != 2) begin
                if ($feof(file)) break;
                $display("model_sweep_tb: line %0d of %s is not two numbers", points + 1, path);
                $finish(1);
            end
            rate_dps = rate_in;
            quad_dps = quad_in;
            repeat (SettleFlags) @(posedge drdy);
            @(negedge drdy);
            $display("point %.6f %.6f %.9e %.9e", rate_dps, quad_dps, rate_v, quad_v);
            points++;
        end
        $display("points = %0d", points);
        $finish;
    end

endmodule
