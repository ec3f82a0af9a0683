// Sequencer bench around the channel model

`timescale 1ns / 1ps

module sequencer_model_tb;

    localparam real Period = 1.0e9 / 182.4e3;
    localparam real FullScaleDps = 300.0;
    localparam real FullScaleV = 0.4;
    localparam real GainTolerance = 0.10;
    // Quadrature output limit with full-scale rate, the crosstalk limit of 5% of full scale
    localparam real QuadLimitV = 0.05 * FullScaleV;
    localparam int FirstRateUpdate = 74;
    localparam int FirstQuadUpdate = 98;
    localparam int UpdateSpacing = 48;
    // An update may move its output from its first clock to the end of its transfer, two clocks on
    localparam real UpdateClocks = 2.0;
    localparam int FlagsPerRelease = 12;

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

    always #(Period / 2) clk = !clk;

    int failures = 0;
    int flags = 0;
    int rate_flags = 0;
    int quad_flags = 0;
    bit running = 1'b0;
    realtime frame_start;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.1f ns: %0s", $realtime, what);
    endtask

    function automatic real frame_clock(input realtime when);
        return (when - frame_start) / Period;
    endfunction

    // Whether a frame clock lies inside an update of a kind that starts at first and repeats
    function automatic bit in_update(input real clock, input int first);
        real since;
        if (clock < first) return 1'b0;
        since = clock - first - UpdateSpacing * $floor((clock - first) / UpdateSpacing);
        return since <= UpdateClocks;
    endfunction

    // Outputs move only inside their own updates
    real first_rate_change;
    always @(rate_v) if (running) begin
        if (first_rate_change < 0.0) first_rate_change = frame_clock($realtime);
        if (!in_update(frame_clock($realtime), FirstRateUpdate))
            fail($sformatf("rate_v moved to %0.4f V at frame clock %0.2f, away from an update",
                           rate_v, frame_clock($realtime)));
    end

    always @(quad_v) if (running) begin
        if (!in_update(frame_clock($realtime), FirstQuadUpdate))
            fail($sformatf("quad_v moved to %0.4f V at frame clock %0.2f, away from an update",
                           quad_v, frame_clock($realtime)));
    end

    // Each flag is one clock long, ends an update and flags a valid output
    realtime rise;
    always @(posedge drdy) if (running) begin
        real clock;
        int update;
        rise = $realtime;
        clock = frame_clock(rise);
        flags++;
        update = $rtoi(clock - UpdateClocks + 0.5);
        if ($abs(clock - UpdateClocks - update) > 0.01)
            fail($sformatf("drdy rose at frame clock %0.3f, off a rising edge", clock));
        if (update >= FirstRateUpdate && (update - FirstRateUpdate) % UpdateSpacing == 0) begin
            rate_flags++;
            check_rate(update);
        end else if (update >= FirstQuadUpdate && (update - FirstQuadUpdate) % UpdateSpacing == 0) begin
            quad_flags++;
            check_quad(update);
        end else begin
            fail($sformatf("drdy flagged frame clock %0d, which starts no update", update));
        end
    end

    always @(negedge drdy) if (running) begin
        if ($abs(($realtime - rise) / Period - 1.0) > 0.01)
            fail($sformatf("drdy was %0.3f clocks long", ($realtime - rise) / Period));
    end

    task automatic check_rate(input int update);
        real expected;
        expected = FullScaleV * rate_dps / FullScaleDps;
        if (rate_flags == 1 && update != FirstRateUpdate)
            fail($sformatf("first rate update at frame clock %0d", update));
        if ($abs(rate_v - expected) > GainTolerance * FullScaleV)
            fail($sformatf("rate_v %0.4f V at frame clock %0d, expected %0.4f V", rate_v, update, expected));
        if ($abs(quad_v) > QuadLimitV)
            fail($sformatf("quad_v %0.4f V at frame clock %0d with no quadrature", quad_v, update));
        $display("sequencer_model_tb: rate update at frame clock %0d, rate_v %0.4f V, quad_v %0.4f V",
                 update, rate_v, quad_v);
    endtask

    task automatic check_quad(input int update);
        if (quad_flags == 1 && update != FirstQuadUpdate)
            fail($sformatf("first quadrature update at frame clock %0d", update));
        if ($abs(quad_v) > QuadLimitV)
            fail($sformatf("quad_v %0.4f V at frame clock %0d with no quadrature", quad_v, update));
    endtask

    // Release rst_n near a falling edge with full-scale rate of one sign, and check the flags that follow
    task automatic run_sign(input real rate);
        rst_n = 1'b0;
        running = 1'b0;
        rate_dps = rate;
        quad_dps = 0.0;
        repeat (12) @(posedge clk);
        #(0.45 * Period) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        frame_start = $realtime;
        first_rate_change = -1.0;
        flags = 0;
        rate_flags = 0;
        quad_flags = 0;
        running = 1'b1;
        $display("sequencer_model_tb: released with %0.1f deg/s", rate);
        while (flags < FlagsPerRelease) @(negedge drdy);
        repeat (4) @(posedge clk);
        running = 1'b0;
        if (rate_flags != FlagsPerRelease / 2 || quad_flags != FlagsPerRelease / 2)
            fail($sformatf("%0d rate and %0d quadrature flags", rate_flags, quad_flags));
        if (first_rate_change < FirstRateUpdate || first_rate_change > FirstRateUpdate + UpdateClocks)
            fail($sformatf("rate_v first moved at frame clock %0.2f", first_rate_change));
    endtask

    // Time out if the flags stop
    initial begin
        #(2000 * Period);
        fail("time-out before the last flag");
        $display("model_failures = %0d", failures);
        $finish;
    end

    initial begin
        run_sign(FullScaleDps);
        run_sign(-FullScaleDps);
        run_sign(FullScaleDps);
        $display("model_failures = %0d", failures);
        $finish;
    end

endmodule
