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
    output logic rate_xp,
    output logic rate_xm,
    output logic rate_sela,
    output logic rate_selb,
    output logic rate_topa,
    output logic rate_topb,
    output logic rate_clra,
    output logic rate_clrb,
    output logic quad_sp,
    output logic quad_sm,
    output logic quad_xp,
    output logic quad_xm,
    output logic quad_sela,
    output logic quad_selb,
    output logic quad_topa,
    output logic quad_topb,
    output logic quad_clra,
    output logic quad_clrb,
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

    logic [4:0] pos_next;
    logic [1:0] slot_next;
    assign pos_next  = position(count_next);
    assign slot_next = slot(count_next);

    // Samples of each kind taken since the release
    logic rate_plus_taken, rate_minus_taken, quad_plus_taken, quad_minus_taken;

    // Windows whose notch sample is valid: slot 0 samples the quadrature - window of the frame before
    logic [3:0] sample_enable;
    logic [3:0] update_enable;
    assign sample_enable = {wrapped || (running && count == FrameClocks - 1), 3'b111};
    assign update_enable = {quad_plus_taken, rate_plus_taken, quad_minus_taken, rate_minus_taken};

    // Notch phase index: 0 rate +, 1 quadrature +, 2 rate -, 3 quadrature -, set by the slot that follows each window.
    // Bit 0 names the notch (0 rate, 1 quadrature) and bit 1 the sign.
    logic [1:0] notch_next;
    logic       kind_next;
    logic       sign_next;
    logic       update_next;
    assign notch_next  = slot_next - 2'd1;
    assign kind_next   = notch_next[0];
    assign sign_next   = notch_next[1];
    assign update_next = running && update_enable[notch_next] && sample_enable[notch_next];

    // CMFB banks while running: bit 0 is bank b (cm1), bit 1 bank a (cm2)
    // The banks hand over on every edge from clock 0 to 5 where other phases switch anyway, so each
    // is refreshed three times a slot, and both share through the integration window, where their
    // 8 pF per side hold the common mode against the gate leakage of the CSA's PMOS sources.
    function automatic logic [1:0] bank_share(input logic [4:0] clock, input logic half);
        logic [5:0] step;
        step = {clock, half};
        bank_share[0] = step == 6'd0 || step == 6'd4 || step == 6'd6 || step == 6'd7 || step >= 6'd10;
        bank_share[1] = (step >= 6'd1 && step <= 6'd3) || step == 6'd5 || step >= 6'd8;
    endfunction

    // Each bank phase is the XOR of a rising-edge and a falling-edge register, which never change
    // on the same edge, so it switches on both edges without glitches
    logic [1:0] share_rise_half, share_fall_half, share;
    assign share = share_rise_half ^ share_fall_half;

    // Rising-edge halves of the phases
    logic       phir1_rise_half, phir2_q, drdy_q;
    logic [3:0] sample_rise_half;

    // Each notch has feedback capacitors a and b. holding names the one in the loop (bit 0 rate,
    // bit 1 quadrature), top_rise_half the top plates on the summing node ({capacitor, notch}), and
    // transfer the sample pair being transferred (indexed like the samples).
    logic [1:0] holding;
    logic [3:0] top_rise_half;
    logic [3:0] transfer;

    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            count <= '0;
            running <= 1'b0;
            wrapped <= 1'b0;
            fresh <= 1'b1;
            phir1_rise_half <= 1'b1;
            phir2_q <= 1'b1;
            sample_rise_half <= '0;
            drdy_q <= 1'b0;
            share_rise_half <= 2'b00;
            {rate_plus_taken, rate_minus_taken, quad_plus_taken, quad_minus_taken} <= '0;
            holding <= '0;
            top_rise_half <= 4'b0011;
            transfer <= '0;
        end else begin
            count <= count_next;
            running <= 1'b1;
            if (running && count == FrameClocks - 1) wrapped <= 1'b1;
            if (count_next == 7'd8) fresh <= 1'b0;

            phir1_rise_half <= pos_next < 5'd4;
            phir2_q <= pos_next < 5'd8;
            share_rise_half <= bank_share(pos_next, 1'b0) ^ share_fall_half;

            // Sample 0.5 to 2 of the slot after the window
            sample_rise_half <= '0;
            if (pos_next < 5'd2 && sample_enable[notch_next])
                sample_rise_half[notch_next] <= 1'b1;

            // Record samples as they end
            if (pos_next == 5'd2 && sample_enable[notch_next]) begin
                case (notch_next)
                    2'd0: rate_plus_taken <= 1'b1;
                    2'd1: quad_plus_taken <= 1'b1;
                    2'd2: rate_minus_taken <= 1'b1;
                    default: quad_minus_taken <= 1'b1;
                endcase
            end

            // Swap the feedback capacitors at clock 2 of an update: the idle one joins the summing node
            // from clock 0.5, the one in the loop leaves at 2 and the idle one takes the output at 2.5
            if (update_next && pos_next == 5'd2) holding[kind_next] <= !holding[kind_next];
            if (update_next && pos_next < 5'd2)
                top_rise_half[{!holding[kind_next], kind_next}] <= 1'b1;
            if (update_next && pos_next == 5'd2)
                top_rise_half[{holding[kind_next], kind_next}] <= 1'b0;

            // Transfer the sample pair from clock 3 to 4
            transfer <= '0;
            if (update_next && pos_next == 5'd3) transfer[notch_next] <= 1'b1;

            drdy_q <= pos_next == 5'd4 && transfer[notch_next];
        end
    end

    // Falling-edge halves: each phase is the AND of a rising-edge and a falling-edge register, so it never glitches
    logic       phir1_fall_half, phii_q;
    logic [3:0] sample_fall_half;
    logic [1:0] holding_fall_half;
    logic [3:0] top_fall_half;

    always_ff @(negedge clk or negedge released) begin
        if (!released) begin
            phir1_fall_half <= 1'b1;
            share_fall_half <= 2'b00;
            sample_fall_half <= '0;
            phii_q <= 1'b1;
            holding_fall_half <= '0;
            top_fall_half <= 4'b0011;
        end else begin
            phir1_fall_half <= phir1_rise_half;
            share_fall_half <= running ? bank_share(position(count), 1'b1) ^ share_rise_half : 2'b00;
            sample_fall_half <= sample_rise_half;
            phii_q <= (position(count) >= 5'd2 || fresh) && position(count) < 5'd7;
            holding_fall_half <= holding;
            top_fall_half <= top_rise_half;
        end
    end

    // CMFB clock in reset, every clock
    // These two registers have no reset because the CMFB must keep running while rst_n is low.
    // Any power-up state works; the initial values only keep simulation free of unknowns.
    // The toggle stops once the release has passed the synchronizer, so its last pulse ends
    // half a clock before frame clock 0 and the hand-over to the running clock cannot glitch.
    logic cm_toggle = 1'b0;
    logic cm_toggle_late = 1'b0;

    always_ff @(posedge clk) if (!released) cm_toggle <= !cm_toggle;
    always_ff @(negedge clk) cm_toggle_late <= cm_toggle;


    // Feedback capacitor phases of one notch
    // A capacitor is selected (bottom plate on the output) from half a clock after it takes the loop,
    // and its top plate is cleared to vcm from half a clock after it leaves the summing node.
    logic [3:0] select, top, clear;
    assign select = {holding & holding_fall_half, ~holding & ~holding_fall_half};
    assign top = top_rise_half & top_fall_half;
    assign clear = ~(top_rise_half | top_fall_half);

    // Outputs
    assign phir1 = phir1_rise_half && phir1_fall_half;
    assign phir2 = phir2_q;
    assign phii = phii_q;
    assign cm1 = running ? share[0] : cm_toggle && !cm_toggle_late;
    assign cm2 = running ? share[1] : !cm_toggle && cm_toggle_late;
    assign {quad_sm, rate_sm, quad_sp, rate_sp} = sample_rise_half & sample_fall_half;
    assign {quad_xm, rate_xm, quad_xp, rate_xp} = transfer;
    assign {quad_selb, rate_selb, quad_sela, rate_sela} = select;
    assign {quad_topb, rate_topb, quad_topa, rate_topa} = top;
    assign {quad_clrb, rate_clrb, quad_clra, rate_clra} = clear;
    assign drdy = drdy_q;

endmodule
