// Brace-Rate phase sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic phir1,
    output logic phir2,
    output logic phii,
    output logic cm1,
    output logic cm2,
    output logic rate_sp,
    output logic rate_sm,
    output logic rate_up,
    output logic rate_um,
    output logic quad_sp,
    output logic quad_sm,
    output logic quad_up,
    output logic quad_um,
    output logic drdy
);

    localparam int FrameClocks = 96;
    localparam int SlotClocks = 24;

    // Reset synchronizer
    // rst_n asserts at once and releases through two flops, so every register below leaves reset
    // on the same edge even when the release lands close to a rising clock edge.
    logic [1:0] release_sync;
    logic       released;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign released = release_sync[1];

    // Frame position
    logic [6:0] count;
    logic [6:0] count_next;
    logic       running;
    logic       wrapped;
    logic       fresh;

    assign count_next = !running ? 7'd0 : (count == FrameClocks - 1) ? 7'd0 : count + 7'd1;

    function automatic logic [4:0] position(input logic [6:0] clock);
        return 5'(clock % SlotClocks);
    endfunction

    function automatic logic [1:0] slot(input logic [6:0] clock);
        return 2'(clock / SlotClocks);
    endfunction

    // Samples of each kind taken since the release
    logic rate_plus_taken, rate_minus_taken, quad_plus_taken, quad_minus_taken;

    // Rising-edge halves of the phases
    logic phir1_rise_half, phir2_q;
    logic [3:0] sample_rise_half, update_rise_half;
    logic       drdy_q;

    logic [4:0] pos_next;
    logic [1:0] slot_next;
    assign pos_next  = position(count_next);
    assign slot_next = slot(count_next);

    // Windows whose notch sample is valid: slot 0 samples the quadrature - window of the frame before
    logic [3:0] sample_enable;
    logic [3:0] update_enable;
    assign sample_enable = {wrapped || (running && count == FrameClocks - 1), 3'b111};
    assign update_enable = {quad_plus_taken, rate_plus_taken, quad_minus_taken, rate_minus_taken};

    // Notch phase index: 0 rate +, 1 quadrature +, 2 rate -, 3 quadrature -, set by the slot that follows each window
    logic [1:0] notch_next;
    assign notch_next = slot_next - 2'd1;

    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            count <= '0;
            running <= 1'b0;
            wrapped <= 1'b0;
            fresh <= 1'b1;
            phir1_rise_half <= 1'b1;
            phir2_q <= 1'b1;
            sample_rise_half <= '0;
            update_rise_half <= '0;
            drdy_q <= 1'b0;
            {rate_plus_taken, rate_minus_taken, quad_plus_taken, quad_minus_taken} <= '0;
        end else begin
            count <= count_next;
            running <= 1'b1;
            if (running && count == FrameClocks - 1) wrapped <= 1'b1;
            if (count_next == 7'd8) fresh <= 1'b0;

            phir1_rise_half <= pos_next < 5'd4;
            phir2_q <= pos_next < 5'd8;

            // Sample 0 to 2 and update 2 to 4 of the slot after the window
            sample_rise_half <= '0;
            update_rise_half <= '0;
            if (pos_next < 5'd2 && sample_enable[notch_next])
                sample_rise_half[notch_next] <= 1'b1;
            if (pos_next >= 5'd2 && pos_next < 5'd4 && update_enable[notch_next] && sample_enable[notch_next])
                update_rise_half[notch_next] <= 1'b1;

            // Record samples as they end
            if (pos_next == 5'd2 && sample_enable[notch_next]) begin
                case (notch_next)
                    2'd0: rate_plus_taken <= 1'b1;
                    2'd1: quad_plus_taken <= 1'b1;
                    2'd2: rate_minus_taken <= 1'b1;
                    default: quad_minus_taken <= 1'b1;
                endcase
            end

            drdy_q <= pos_next == 5'd4 && update_rise_half[notch_next];
        end
    end

    // Falling-edge halves: each phase is the AND of a rising-edge and a falling-edge register, so it never glitches
    logic phir1_fall_half;
    logic [3:0] sample_fall_half, update_fall_half;
    logic phii_q;

    always_ff @(negedge clk or negedge released) begin
        if (!released) begin
            phir1_fall_half <= 1'b1;
            sample_fall_half <= '0;
            update_fall_half <= '0;
            phii_q <= 1'b1;
        end else begin
            phir1_fall_half <= phir1_rise_half;
            sample_fall_half <= sample_rise_half;
            update_fall_half <= update_rise_half;
            phii_q <= (position(count) >= 5'd2 || fresh) && position(count) < 5'd7;
        end
    end

    // CMFB clock, free running through reset
    // These two registers have no reset because the CMFB must keep running while rst_n is low.
    // Any power-up state works; the initial values only keep simulation free of unknowns.
    logic cm_toggle = 1'b0;
    logic cm_toggle_late = 1'b0;

    always_ff @(posedge clk) cm_toggle <= !cm_toggle;
    always_ff @(negedge clk) cm_toggle_late <= cm_toggle;

    // Outputs
    assign phir1 = phir1_rise_half && phir1_fall_half;
    assign phir2 = phir2_q;
    assign phii = phii_q;
    assign cm1 = cm_toggle && !cm_toggle_late;
    assign cm2 = !cm_toggle && cm_toggle_late;
    assign {quad_sm, rate_sm, quad_sp, rate_sp} = sample_rise_half & sample_fall_half;
    assign {quad_um, rate_um, quad_up, rate_up} = update_rise_half & update_fall_half;
    assign drdy = drdy_q;

endmodule
