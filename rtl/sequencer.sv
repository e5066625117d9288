// fathomreadout phase and CDS sequencer.
//
// Levels only; the analog phase generator (cells/phasegen.spice) owns all sub-edge order.
// Period k runs from CLK rising edge k to edge k+1 (ping-pong banks). The bank, park and
// injector levels of the window that starts at a rising edge are set at the falling edge
// before it (R19), so that they are settled when phasegen latches them inside its break
// window and no order rests on a race between these flops and phasegen's unit chain.
// Range, gain and mode levels follow the rising edge; a change discards the samples.
// DVALID is high while CLK is high for a valid sample; the user samples at its fall.
//
// RANGE: 0 = 10 uA (800 kHz, 50 pF), 1 = 100 nA (100 kHz, 4 pF), 2 = 1 nA (1 kHz, 4 pF and
// the band-limit load), 3 = reserved: the 50 pF set stays online and DVALID stays low.
// GAIN: x2, x4, x8, x16 on the 100 nA and 1 nA ranges; the 10 uA range is held at x2 (R7).
// OVR: the 50 pF set goes online for OVR_HOLD periods and the samples are flagged (OVRF).
// RST_N low (asynchronous): the park, bank A online with its plates shorted (WE held).

`timescale 1ns / 1ps

module sequencer #(
    parameter int OVR_HOLD = 8,   // periods on the 50 pF set after the last over-range
    parameter int DISCARD  = 2    // samples discarded after reset or any change of setting
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] range_sel,
    input  logic [1:0] gain_sel,
    input  logic       test,
    input  logic       inj,
    input  logic       ovr,
    output logic       ona,       // bank A online in the next period
    output logic       onb,       // bank B online in the next period
    output logic       park,      // reset: bank A parked, WE held (ends at a falling edge)
    output logic       inj_en,    // injector fires in the next period
    output logic       r10u,      // 46 pF sections selected (50 pF banks)
    output logic       r1n,       // 1 nA band-limit load and control-loop band limit
    output logic       gb1,       // PGA Cin +2 Cu
    output logic       gb2,       // PGA Cin +4 Cu
    output logic       gb3,       // PGA Cin +8 Cu
    output logic       test_l,    // test mode to the analog blocks
    output logic       dvalid,    // sample valid: high while CLK is high
    output logic       ovrf       // sample flagged: over-range, or taken on the 50 pF set
);

    localparam logic [1:0] R10U = 2'd0, R100N = 2'd1, R1N = 2'd2, RRES = 2'd3;
    localparam int CW = $clog2(OVR_HOLD + 1);
    localparam int SW = $clog2(DISCARD + 1);

    logic [1:0]    range_q, gain_q;
    logic          test_q;
    logic [CW-1:0] ovr_cnt;
    logic [SW-1:0] settle_cnt;
    logic          forced_q;          // the period now running uses the forced 50 pF set
    logic          dv_rise_t, dv_fall_t;

    // GAIN above x2 only on the 100 nA and 1 nA ranges
    logic [1:0] gain_eff;
    assign gain_eff = (range_sel == R100N || range_sel == R1N) ? gain_sel : 2'd0;

    // a change of range, gain or mode at this edge spoils the sample read now; settle_cnt then
    // restarts, and valid_now waits for it to reach DISCARD again: three samples are discarded
    logic changed;
    // (INJ is not among them: a packet fires after the make, so it lands whole in the new
    // window, and the window before it is untouched)
    assign changed = (range_sel != range_q) || (gain_eff != gain_q) || (test != test_q);

    // over-range hold for the period that starts at this edge
    logic [CW-1:0] ovr_cnt_next;
    logic          forced_next;
    assign ovr_cnt_next = ovr ? CW'(OVR_HOLD) : (ovr_cnt != 0 ? ovr_cnt - 1'b1 : ovr_cnt);
    assign forced_next  = (ovr_cnt_next != 0) && (range_sel == R100N || range_sel == R1N);

    logic valid_now;
    assign valid_now = !park && !changed && (range_sel != RRES) && (settle_cnt == SW'(DISCARD));

    // bank, park and injector levels for the window that starts at the next rising edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            park   <= 1'b1;
            ona    <= 1'b1;
            onb    <= 1'b0;
            inj_en <= 1'b0;
        end else begin
            park   <= 1'b0;
            // ping-pong; leaving the park, bank B takes the first window
            ona    <= park ? 1'b0 : ~ona;
            onb    <= park ? 1'b1 : ~onb;
            inj_en <= test && inj;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r10u       <= 1'b1;
            r1n        <= 1'b0;
            gb1        <= 1'b0;
            gb2        <= 1'b0;
            gb3        <= 1'b0;
            test_l     <= 1'b0;
            range_q    <= R10U;
            gain_q     <= 2'd0;
            test_q     <= 1'b0;
            ovr_cnt    <= '0;
            forced_q   <= 1'b0;
            settle_cnt <= '0;
            ovrf       <= 1'b0;
            dv_rise_t  <= 1'b0;
        end else begin
            range_q  <= range_sel;
            gain_q   <= gain_eff;
            test_q   <= test;
            test_l   <= test;

            ovr_cnt  <= ovr_cnt_next;
            forced_q <= forced_next;
            r10u     <= (range_sel == R10U) || (range_sel == RRES) || forced_next;
            r1n      <= (range_sel == R1N) && !forced_next;
            gb1      <= (gain_eff >= 2'd1);
            gb2      <= (gain_eff >= 2'd2);
            gb3      <= (gain_eff == 2'd3);

            if (park || changed)
                settle_cnt <= '0;
            else if (settle_cnt != SW'(DISCARD))
                settle_cnt <= settle_cnt + 1'b1;

            // the sample read now was clipped (ovr) or integrated on the forced 50 pF set
            ovrf <= ovr || forced_q;

            // DVALID rises with this edge for a valid sample
            if (valid_now)
                dv_rise_t <= ~dv_rise_t;
        end
    end

    // ... and falls with the next falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) dv_fall_t <= 1'b0;
        else        dv_fall_t <= dv_rise_t;
    end

    assign dvalid = dv_rise_t ^ dv_fall_t;

endmodule
