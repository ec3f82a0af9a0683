// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real Period = 1.0e9 / 182.4e3;
    localparam int Outputs = 12;
    localparam int HalfSteps = 192;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic phir1, phir2, phii, cm1, cm2, drdy;
    logic rate_sp, rate_sm, rate_up, rate_um, quad_sp, quad_sm, quad_up, quad_um;

    sequencer dut (.*);

    always #(Period / 2) clk = !clk;

    // Outputs in the order of the reference table's names
    logic [Outputs-1:0] observed;
    assign observed = {phir1, phir2, phii, rate_sp, rate_up, quad_sp, quad_up, rate_sm, rate_um, quad_sm, quad_um, drdy};

    function automatic int output_index(input logic [8*16-1:0] name);
        case (name)
            "phir1": return 11;
            "phir2": return 10;
            "phii": return 9;
            "rate_sp": return 8;
            "rate_up": return 7;
            "quad_sp": return 6;
            "quad_up": return 5;
            "rate_sm": return 4;
            "rate_um": return 3;
            "quad_sm": return 2;
            "quad_um": return 1;
            "drdy": return 0;
            default: return -1;
        endcase
    endfunction

    // Expected levels for each half clock of a running frame
    logic [Outputs-1:0] expected [HalfSteps];
    int failures = 0;
    realtime frame_start, first_drdy [2];

    function automatic logic [7:0] first_character(input logic [8*16-1:0] word);
        for (int character = 15; character >= 0; character--)
            if (word[8*character +: 8] != 8'd0) return word[8*character +: 8];
        return 8'd0;
    endfunction

    task automatic read_table(input string path);
        int file, index, slot_index, found, rows = 0;
        logic [8*16-1:0] name;
        logic [8*8-1:0] slots;
        logic [8*200-1:0] line;
        real rise, fall;
        foreach (expected[step]) expected[step] = '0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("sequencer_tb: cannot open %0s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            line = '0;
            if ($fgets(line, file) == 0) break;
            found = $sscanf(line, "%s %s %f %f", name, slots, rise, fall);
            if (found <= 0 || first_character(name) == "#") continue;
            index = output_index(name);
            if (found != 4 || index < 0) begin
                $display("sequencer_tb: garbled table line: %0s", line);
                $fatal(1);
            end
            for (int character = 0; character < 8; character++) begin
                if (slots[8*character +: 8] >= "0" && slots[8*character +: 8] <= "3") begin
                    slot_index = slots[8*character +: 8] - "0";
                    for (int step = $rtoi(2 * rise); step < $rtoi(2 * fall); step++)
                        expected[48 * slot_index + step][index] = 1'b1;
                end
            end
            rows++;
        end
        if (rows != Outputs) begin
            $display("sequencer_tb: table has %0d rows, expected %0d", rows, Outputs);
            $fatal(1);
        end
        $fclose(file);
    endtask

    // An update needs both of its samples taken after the release, so the first frame lacks some phases,
    // and the resets held high through rst_n fall at their usual place in the first slot
    function automatic logic [Outputs-1:0] first_frame(input int step, input logic [Outputs-1:0] levels);
        logic [Outputs-1:0] mask = '1;
        int slot_index = step / 48;
        if (step < 8) levels[output_index("phir1")] = 1'b1;
        if (step < 15) levels[output_index("phii")] = 1'b1;
        if (slot_index == 1) mask[output_index("rate_up")] = 1'b0;
        if (slot_index == 2) mask[output_index("quad_up")] = 1'b0;
        if (slot_index == 0) begin
            mask[output_index("quad_sm")] = 1'b0;
            mask[output_index("quad_um")] = 1'b0;
        end
        if (slot_index != 3) mask[output_index("drdy")] = 1'b0;
        return levels & mask;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns: %0s", $time, what);
    endtask

    // Compare every half clock, a quarter period after each edge
    task automatic check_frames(input int frames, input bit after_release);
        logic [Outputs-1:0] want;
        for (int frame = 0; frame < frames; frame++) begin
            for (int step = 0; step < HalfSteps; step++) begin
                if (step % 2 == 0) @(posedge clk); else @(negedge clk);
                if (after_release && frame == 0 && step == 0) frame_start = $realtime;
                #(Period / 4);
                want = expected[step];
                if (after_release && frame == 0) want = first_frame(step, want);
                if (observed !== want)
                    fail($sformatf("frame %0d clock %0.1f: outputs %b, expected %b", frame, step / 2.0, observed, want));
            end
        end
    endtask

    task automatic check_reset_state(input int clocks);
        int cm1_pulses = 0, cm2_pulses = 0;
        for (int step = 0; step < 2 * clocks; step++) begin
            if (step % 2 == 0) @(posedge clk); else @(negedge clk);
            #(Period / 4);
            if (!(phir1 === 1'b1 && phir2 === 1'b1 && phii === 1'b1))
                fail("resets not held high while rst_n is low");
            if ({rate_sp, rate_sm, rate_up, rate_um, quad_sp, quad_sm, quad_up, quad_um, drdy} !== '0)
                fail("notch phase or drdy active while rst_n is low");
            cm1_pulses += cm1 === 1'b1;
            cm2_pulses += cm2 === 1'b1;
        end
        if (cm1_pulses < clocks / 2 - 1 || cm2_pulses < clocks / 2 - 1)
            fail($sformatf("CMFB phases stopped in reset (%0d and %0d pulses in %0d clocks)", cm1_pulses, cm2_pulses, clocks));
    endtask

    // Record edge times for the half-clock gaps and the first drdy after each release
    int drdy_seen;
    realtime rate_sample_fall, quad_sample_fall, phii_rise, phii_fall, phir1_fall, phir2_fall, rate_update_rise, quad_update_rise;
    int gap_checks = 0;

    always @(negedge rate_sp or negedge rate_sm) rate_sample_fall = $realtime;
    always @(negedge quad_sp or negedge quad_sm) quad_sample_fall = $realtime;
    always @(posedge rate_up or posedge rate_um) rate_update_rise = $realtime;
    always @(posedge quad_up or posedge quad_um) quad_update_rise = $realtime;
    always @(posedge phii) phii_rise = $realtime;
    always @(negedge phir1) phir1_fall = $realtime;

    function automatic bit near(input realtime value, input realtime target);
        return value > target - 1.0 && value < target + 1.0;
    endfunction

    always @(posedge rate_up or posedge rate_um) begin
        #0;
        gap_checks++;
        if (!near(rate_update_rise - rate_sample_fall, Period / 2)) fail("rate update does not start half a clock after its sample ends");
        if (!near(phii_rise - rate_sample_fall, Period / 2)) fail("phii does not rise half a clock after the rate sample ends");
    end

    always @(posedge quad_up or posedge quad_um) begin
        #0;
        gap_checks++;
        if (!near(quad_update_rise - quad_sample_fall, Period / 2)) fail("quadrature update does not start half a clock after its sample ends");
    end

    always @(negedge phii) phii_fall = $realtime;

    always @(negedge phir2) begin
        phir2_fall = $realtime;
        gap_checks++;
        if (!near(phir2_fall - phii_fall, Period / 2)) fail("phii does not fall half a clock before phir2");
        if (!near(phir2_fall - phir1_fall, 4 * Period)) fail("phir2 does not fall Tp/8 after phir1");
    end

    always @(posedge drdy) begin
        if (drdy_seen < 2) first_drdy[drdy_seen] = $realtime;
        drdy_seen++;
    end

    task automatic check_first_drdy(input string when);
        int clocks [2];
        foreach (clocks[index]) clocks[index] = $rtoi((first_drdy[index] - frame_start) / Period + 0.5);
        $display("%0s: first drdy at frame clocks %0d and %0d", when, clocks[0], clocks[1]);
        if (drdy_seen < 2 || clocks[0] != 76 || clocks[1] != 100)
            fail($sformatf("%0s: first drdy of each kind expected at frame clocks 76 and 100", when));
    endtask

    // Release rst_n and follow the synchronizer: the resets hold through two rising edges,
    // and the third rising edge is frame clock 0
    task automatic follow_release(input string when, input int frames);
        rst_n = 1'b1;
        drdy_seen = 0;
        $display("sequencer_tb: released %0s at %0.3f us", when, $realtime / 1e3);
        repeat (2) begin
            @(posedge clk);
            #(Period / 4);
            if (!(phir1 === 1'b1 && phir2 === 1'b1 && phii === 1'b1 && drdy === 1'b0))
                fail($sformatf("%0s: resets released before the synchronizer", when));
        end
        check_frames(frames, 1'b1);
        check_first_drdy(when);
    endtask

    // Assert rst_n at a point in the frame and check that it acts at once
    task automatic assert_reset(input int clocks_after_edge, input real fraction);
        repeat (clocks_after_edge) @(posedge clk);
        #(fraction * Period);
        rst_n = 1'b0;
        #(0.05 * Period);
        if (!(phir1 === 1'b1 && phir2 === 1'b1 && phii === 1'b1 && drdy === 1'b0)) fail("reset did not act at once");
        check_reset_state(7);
    endtask

    initial begin
        read_table("tests/cases/sequencer_phases.txt");
        $display("sequencer_tb: reference table read");

        // Power-up in reset, released 1 ns before a rising edge
        #1 rst_n = 1'b0;
        check_reset_state(12);
        @(negedge clk);
        #(Period / 2 - 1.0);
        follow_release("1 ns before a rising edge", 3);

        // Reset in mid-frame, released 1 ns after a rising edge
        assert_reset(37, 0.2);
        @(posedge clk);
        #1.0;
        follow_release("1 ns after a rising edge", 2);

        // Reset in mid-frame, released in mid-clock
        assert_reset(53, 0.6);
        @(negedge clk);
        #(0.1 * Period);
        follow_release("in mid-clock", 2);

        if (gap_checks < 30) fail($sformatf("only %0d half-clock gap checks ran", gap_checks));
        $display("sequencer_tb: %0d gap checks", gap_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
