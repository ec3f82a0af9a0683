// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real Period = 1.0e9 / 182.4e3;
    localparam int Outputs = 26;
    localparam int HalfSteps = 192;
    localparam int Pairs = 14;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic phir1, phir2, phii, cm1, cm2, drdy;
    logic rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb;
    logic quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb;

    sequencer dut (.*);

    always #(Period / 2) clk = !clk;

    // Outputs in the order of the names below; index 0 is the last
    logic [Outputs-1:0] observed;
    assign observed = {phir1, phir2, phii, cm1, cm2,
                       rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb,
                       quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb,
                       drdy};

    string names [Outputs] = '{"drdy",
        "quad_clrb", "quad_clra", "quad_topb", "quad_topa", "quad_selb", "quad_sela", "quad_xm", "quad_xp", "quad_sm", "quad_sp",
        "rate_clrb", "rate_clra", "rate_topb", "rate_topa", "rate_selb", "rate_sela", "rate_xm", "rate_xp", "rate_sm", "rate_sp",
        "cm2", "cm1", "phii", "phir2", "phir1"};

    function automatic int output_index(input string name);
        foreach (names[index])
            if (names[index] == name) return index;
        return -1;
    endfunction

    // Phases that must never be high together, and must change half a clock apart
    string pair_names [Pairs][2] = '{
        '{"rate_sela", "rate_selb"}, '{"rate_topa", "rate_clra"}, '{"rate_topb", "rate_clrb"},
        '{"rate_sp", "rate_xp"}, '{"rate_sp", "rate_xm"}, '{"rate_sm", "rate_xp"}, '{"rate_sm", "rate_xm"},
        '{"quad_sela", "quad_selb"}, '{"quad_topa", "quad_clra"}, '{"quad_topb", "quad_clrb"},
        '{"quad_sp", "quad_xp"}, '{"quad_sp", "quad_xm"}, '{"quad_sm", "quad_xp"}, '{"quad_sm", "quad_xm"}};
    int pairs [Pairs][2];

    // Expected levels for each half clock of a running frame and of the frame after a release
    logic [Outputs-1:0] expected [HalfSteps];
    logic [Outputs-1:0] expected_first [HalfSteps];
    logic [Outputs-1:0] listed;
    int failures = 0;
    realtime frame_start, first_drdy [2];

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns: %0s", $time, what);
    endtask

    // Read the reference table; running rows wrap into the next frame, first-frame rows stop at its end
    task automatic read_table(input string path);
        int file, index, slot_index, found, start, stop, rows = 0;
        string frame, name, slots, line;
        real rise, fall;
        foreach (expected[step]) begin
            expected[step] = '0;
            expected_first[step] = '0;
        end
        listed = '0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("sequencer_tb: cannot open %0s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            if ($fgets(line, file) == 0) break;
            found = $sscanf(line, "%s %s %s %f %f", frame, name, slots, rise, fall);
            if (found <= 0 || frame.substr(0, 0) == "#") continue;
            index = output_index(name);
            if (found != 5 || index < 0 || !(frame == "running" || frame == "first") || fall <= rise) begin
                $display("sequencer_tb: garbled table line: %0s", line);
                $fatal(1);
            end
            for (int character = 0; character < slots.len(); character++) begin
                if (slots[character] < "0" || slots[character] > "3") begin
                    $display("sequencer_tb: garbled slot list: %0s", line);
                    $fatal(1);
                end
                slot_index = slots[character] - "0";
                start = 48 * slot_index + $rtoi(2 * rise);
                stop = 48 * slot_index + $rtoi(2 * fall);
                for (int step = start; step < stop; step++) begin
                    if (frame == "running") expected[step % HalfSteps][index] = 1'b1;
                    else if (step < HalfSteps) expected_first[step][index] = 1'b1;
                end
            end
            if (frame == "running") listed[index] = 1'b1;
            rows++;
        end
        $fclose(file);
        if (listed != '1) begin
            $display("sequencer_tb: outputs without a running row: %b", ~listed);
            $fatal(1);
        end
        $display("sequencer_tb: %0d table rows read", rows);
    endtask

    // Compare every half clock, a quarter period after each edge
    task automatic check_frames(input int frames, input bit after_release);
        logic [Outputs-1:0] want;
        for (int frame = 0; frame < frames; frame++) begin
            for (int step = 0; step < HalfSteps; step++) begin
                if (step % 2 == 0) @(posedge clk); else @(negedge clk);
                if (after_release && frame == 0 && step == 0) frame_start = $realtime;
                #(Period / 4);
                want = (after_release && frame == 0) ? expected_first[step] : expected[step];
                if (observed !== want)
                    fail($sformatf("frame %0d clock %0.1f: outputs %b, expected %b", frame, step / 2.0, observed, want));
            end
        end
    endtask

    // While rst_n is low the resets are held, the notches hold on capacitor a and the CMFB keeps running
    task automatic check_reset_state(input int clocks);
        int cm1_pulses = 0, cm2_pulses = 0;
        logic [19:0] notch_phases, holding;
        holding = {10'b0000101001, 10'b0000101001};
        for (int step = 0; step < 2 * clocks; step++) begin
            if (step % 2 == 0) @(posedge clk); else @(negedge clk);
            #(Period / 4);
            notch_phases = {rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb,
                            quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb};
            if (!(phir1 === 1'b1 && phir2 === 1'b1 && phii === 1'b1))
                fail("resets not held high while rst_n is low");
            if (notch_phases !== holding || drdy !== 1'b0)
                fail($sformatf("notch phases %b or drdy %b while rst_n is low", notch_phases, drdy));
            cm1_pulses += cm1 === 1'b1;
            cm2_pulses += cm2 === 1'b1;
        end
        if (cm1_pulses < clocks / 2 - 1 || cm2_pulses < clocks / 2 - 1)
            fail($sformatf("CMFB phases stopped in reset (%0d and %0d pulses in %0d clocks)", cm1_pulses, cm2_pulses, clocks));
    endtask

    // Check every pair at each change: neither rises while the other is high or within half a clock of its fall
    realtime fall_time [Outputs];
    logic [Outputs-1:0] previous = '0;
    int gap_checks = 0;

    always @(observed) begin
        int rising, other;
        for (int index = 0; index < Outputs; index++)
            if (previous[index] === 1'b1 && observed[index] !== 1'b1) fall_time[index] = $realtime;
        for (int pair = 0; pair < Pairs; pair++) begin
            for (int side = 0; side < 2; side++) begin
                rising = pairs[pair][side];
                other = pairs[pair][1 - side];
                if (rst_n === 1'b1 && previous[rising] !== 1'b1 && observed[rising] === 1'b1) begin
                    gap_checks++;
                    if (observed[other] !== 1'b0 || $realtime - fall_time[other] < Period / 2 - 1.0)
                        fail($sformatf("%0s rises less than half a clock after %0s falls", names[rising], names[other]));
                end
            end
        end
        previous = observed;
    end

    // Check the plan's fixed gaps: phii rises half a clock after a sample ends, a transfer waits
    // half a clock for its new feedback capacitor, and phir2 falls half a clock after phii and Tp/8 after phir1
    realtime sample_fall, select_rise [2], phii_fall, phir1_fall;

    function automatic bit near(input realtime value, input realtime target);
        return value > target - 1.0 && value < target + 1.0;
    endfunction

    always @(negedge rate_sp or negedge rate_sm or negedge quad_sp or negedge quad_sm) sample_fall = $realtime;
    always @(posedge rate_sela or posedge rate_selb) select_rise[0] = $realtime;
    always @(posedge quad_sela or posedge quad_selb) select_rise[1] = $realtime;
    always @(negedge phir1) phir1_fall = $realtime;
    always @(negedge phii) phii_fall = $realtime;

    always @(posedge phii) begin
        #0;
        if (rst_n === 1'b1) begin
            gap_checks++;
            if (!near($realtime - sample_fall, Period / 2)) fail("phii does not rise half a clock after a sample ends");
        end
    end

    always @(posedge rate_xp or posedge rate_xm) begin
        #0;
        gap_checks++;
        if (!near($realtime - select_rise[0], Period / 2)) fail("rate transfer does not start half a clock after its capacitor is selected");
    end

    always @(posedge quad_xp or posedge quad_xm) begin
        #0;
        gap_checks++;
        if (!near($realtime - select_rise[1], Period / 2)) fail("quadrature transfer does not start half a clock after its capacitor is selected");
    end

    always @(negedge phir2) begin
        gap_checks++;
        if (!near($realtime - phii_fall, Period / 2)) fail("phii does not fall half a clock before phir2");
        if (!near($realtime - phir1_fall, 4 * Period)) fail("phir2 does not fall Tp/8 after phir1");
    end

    // Record the first drdy of each kind after a release
    int drdy_seen;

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
        foreach (pair_names[pair]) begin
            pairs[pair][0] = output_index(pair_names[pair][0]);
            pairs[pair][1] = output_index(pair_names[pair][1]);
        end
        read_table("tests/cases/sequencer_phases.txt");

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

        if (gap_checks < 200) fail($sformatf("only %0d gap checks ran", gap_checks));
        $display("sequencer_tb: %0d gap checks", gap_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
