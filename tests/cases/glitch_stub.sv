// Sequencer stand-in with known pulses

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic phir1, phir2, phii, cm1, cm2,
    output logic rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb, rate_clra, rate_clrb,
    output logic quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb, quad_clra, quad_clrb,
    output logic drdy
);

    localparam real Period = 1.0e9 / 182.4e3;

    initial begin
        {phir1, phii, cm2, rate_sp, rate_sm, rate_xp, rate_xm, rate_sela, rate_selb, rate_topa, rate_topb,
         rate_clra, rate_clrb, quad_sp, quad_sm, quad_xp, quad_xm, quad_sela, quad_selb, quad_topa, quad_topb,
         quad_clra, quad_clrb} = '0;
        phir2 = 1'b0;
        cm1 = 1'b0;
        drdy = 1'b0;
    end

    // A clock-long phase, 1 ns after each rising edge
    always @(posedge clk) phir2 <= #1 !phir2;

    // One pulse on cm1, or one unknown on drdy, on the third rising edge after each release
    int edges = 0;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else edges <= edges + 1;
    end

    always @(posedge clk) if (rst_n && edges == 2) begin
`ifdef UNKNOWN
        drdy <= #1 1'bx;
        drdy <= #2 1'b0;
`else
        cm1 <= #1 1'b1;
        cm1 <= #(1 + `PULSE_CLOCKS * Period) 1'b0;
`endif
    end

endmodule
