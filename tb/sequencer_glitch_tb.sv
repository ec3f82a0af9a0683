// Sequencer hand-over glitch test

`timescale 1ns / 1ps

module sequencer_glitch_tb;

    localparam real Period = 1.0e9 / 182.4e3;
    localparam int Outputs = 26;
    localparam int EvenOffsets = 64;
    localparam int NearOffsets = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic phir1, phir2, phii, cm1, cm2, drdy;
    logic rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb;
    logic quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb;
    logic [Outputs-1:0] outputs;
    real near [NearOffsets] = '{0.01, 0.05, 0.2, 1.0, -0.01, -0.05, -0.2, -1.0};

    sequencer dut (.*);

    assign outputs = {phir1, phir2, phii, cm1, cm2,
                      rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb,
                      quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb,
                      drdy};

    string names [Outputs] = '{"drdy",
        "quad_clrb", "quad_clra", "quad_topb", "quad_topa", "quad_selb", "quad_sela", "quad_xm", "quad_xp", "quad_sm", "quad_sp",
        "rate_clrb", "rate_clra", "rate_topb", "rate_topa", "rate_selb", "rate_sela", "rate_xm", "rate_xp", "rate_sm", "rate_sp",
        "cm2", "cm1", "phii", "phir2", "phir1"};

    `include "power_up.svh"

    always #(Period / 2) clk = !clk;

    // Watch every output edge; a pulse shorter than a quarter clock, or an unknown level, is a glitch
    logic [Outputs-1:0] previous;
    realtime last_edge [Outputs];
    realtime window_start = 0.0;
    bit watching = 1'b0;
    int glitches = 0;
    int unknowns = 0;
    int releases = 0;
    int edges = 0;

    // Clock to output delay, to show that the delays were annotated
    realtime last_clock_edge = 0.0;
    realtime phir2_delay = 0.0;
    always @(posedge clk) last_clock_edge = $realtime;
    always @(negedge phir2) if (phir2_delay == 0.0 && !watching) phir2_delay = $realtime - last_clock_edge;

    always @(outputs) begin
        for (int index = 0; index < Outputs; index++) begin
            if (outputs[index] !== previous[index]) begin
                edges += watching;
                if (watching && $isunknown(outputs[index])) begin
                    unknowns++;
                    if (glitches + unknowns <= 10)
                        $display("unknown %0s at %0.3f ns, release %0d", names[index], $realtime, releases);
                end else if (watching && last_edge[index] >= window_start && $realtime - last_edge[index] < Period / 4) begin
                    glitches++;
                    if (glitches + unknowns <= 10)
                        $display("glitch on %0s at %0.3f ns, %0.3f ns long, release %0d",
                                 names[index], $realtime, $realtime - last_edge[index], releases);
                end
                last_edge[index] = $realtime;
            end
        end
        previous = outputs;
    end

    // Reset for some clocks, release offset from a rising edge, and run well past frame clock 0
    task automatic release_at(input real offset, input int reset_clocks);
        @(posedge clk);
        #(Period / 4) rst_n = 1'b0;
        #(Period / 2) window_start = $realtime;
        watching = 1'b1;
        repeat (reset_clocks) @(posedge clk);
        if (offset < 0.0) begin
            #(Period + offset) rst_n = 1'b1;
        end else begin
            #(offset) rst_n = 1'b1;
        end
        releases++;
        repeat (30) @(posedge clk);
        #(Period / 8) watching = 1'b0;
    endtask

    initial begin
        string sdf;
        if ($value$plusargs("sdf=%s", sdf)) begin
            $sdf_annotate(sdf, dut);
            $display("sequencer_glitch_tb: delays from %0s", sdf);
        end else begin
            $display("sequencer_glitch_tb: no +sdf file given");
            $fatal(1);
        end
        #0.2 power_up('0);
        previous = outputs;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (100) @(posedge clk);
        $display("sequencer_glitch_tb: phir2 falls %0.4f ns after clk", phir2_delay);
        if (phir2_delay < 0.01) begin
            $display("sequencer_glitch_tb: no delays were annotated");
            $fatal(1);
        end

        // Offsets across the clock period, then close to each edge; both toggle states meet each one
        for (int index = 0; index < EvenOffsets; index++) begin
            release_at(index * Period / EvenOffsets, 6);
            release_at(index * Period / EvenOffsets, 7);
        end
        foreach (near[index]) begin
            release_at(near[index], 6);
            release_at(near[index], 7);
            release_at(Period / 2 + near[index], 6);
            release_at(Period / 2 + near[index], 7);
        end

        $display("sequencer_glitch_tb: %0d releases, %0d output edges watched", releases, edges);
        $display("glitch_pulses = %0d", glitches);
        $display("glitch_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
