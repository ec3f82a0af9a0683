// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real Period = 1.0e9 / 182.4e3;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic phir1, phir2, phii, cm1, cm2, drdy;
    logic rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb;
    logic quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb;
    logic [25:0] outputs;
    int unknowns = 0;
    int checks = 0;

    sequencer dut (.*);

    assign outputs = {phir1, phir2, phii, cm1, cm2,
                      rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb,
                      quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb,
                      drdy};

    always #(Period / 2) clk = !clk;

`ifdef GATE_LEVEL
    // Give the registers without reset one of their power-up states, as silicon would
    `include "power_up.svh"
    logic [PowerUpRegisters-1:0] power_up_state;

    initial begin
        if (!$value$plusargs("power_up=%b", power_up_state)) begin
            $display("sequencer_reset_tb: no +power_up state given");
            $fatal(1);
        end
        #0.2 power_up(power_up_state);
        foreach (power_up_names[index])
            $display("sequencer_reset_tb: %0s powers up at %b", power_up_names[index], power_up_state[index]);
    end
`endif

    // Count unknown outputs four times a clock
    task automatic watch(input int clocks);
        repeat (4 * clocks) begin
            #(Period / 4);
            checks++;
            if ($isunknown(outputs)) begin
                unknowns++;
                if (unknowns <= 10) $display("unknown output at %0t ns: %b", $time, outputs);
            end
        end
    endtask

    initial begin
        // Assert reset before the first clock edge
        #1 rst_n = 1'b0;
        #1;
        $display("sequencer_reset_tb: reset asserted");
        watch(10);

        // Release, run, then reset again in mid-frame
        rst_n = 1'b1;
        $display("sequencer_reset_tb: released");
        watch(200);
        #(0.3 * Period) rst_n = 1'b0;
        #1;
        $display("sequencer_reset_tb: reset in mid-frame");
        watch(5);
        rst_n = 1'b1;
        watch(100);

        $display("sequencer_reset_tb: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
