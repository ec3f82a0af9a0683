// Channel model sweep

`timescale 1ns / 1ps

module model_sweep_tb;

    localparam real Period = 1.0e9 / (32 * 5.7e3);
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

    channel_model dut (.*);

    // Block parameters that the model bench took at the corner
`ifdef MODEL_PARAMETERS
    `include `MODEL_PARAMETERS
`endif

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
