// fathomreadout: self-checking bench of the sequencer around a reference model.
//
// The reference model below is written from the sequencer's contract (rtl/sequencer.sv
// header and doc/blocks.md), period by period, in plain integers; it shares no code with
// the RTL. A fixed-seed random stream of RANGE, GAIN, TEST, INJ and OVR, with resets, drives
// both; every output is compared after each rising edge and after each falling edge (the
// bank, park and injector levels move at the falling edge, R19; DVALID falls there). The bench prints "failures = N" and the counts of what it saw, so
// that a stream that never exercised a case is visible.

`timescale 1ns / 1ps

module tb_sequencer;
    localparam int OVR_HOLD = 8;
    localparam int DISCARD  = 2;
    localparam int NCYCLES  = 4000;

    logic clk = 1'b0, rst_n;              // RST_N starts unknown and is driven low at 1 ns
    logic [1:0] range_sel = 2'd0, gain_sel = 2'd0;
    logic test = 1'b0, inj = 1'b0, ovr = 1'b0;
    logic ona, onb, park, inj_en, r10u, r1n, gb1, gb2, gb3, test_l, dvalid, ovrf;

    sequencer #(.OVR_HOLD(OVR_HOLD), .DISCARD(DISCARD)) dut (.*);

    // ------------------------------------------------------------------ reference model
    int m_park, m_ona, m_inj_en, m_r10u, m_r1n, m_gb, m_test_l, m_dvalid, m_ovrf;
    int m_range, m_gain, m_test;           // settings of the period that is running
    int m_hold;                            // over-range periods left
    int m_forced;                          // the running period uses the forced 50 pF set
    int m_clean;                           // clean periods since reset or a change

    task automatic model_reset();
        m_park = 1; m_ona = 1; m_inj_en = 0; m_r10u = 1; m_r1n = 0; m_gb = 0; m_test_l = 0;
        m_dvalid = 0; m_ovrf = 0; m_range = 0; m_gain = 0; m_test = 0;
        m_hold = 0; m_forced = 0; m_clean = 0;
    endtask

    // one falling edge: the bank, park and injector levels of the next period (R19)
    task automatic model_fall(int tst, int ij);
        m_ona    = m_park ? 0 : 1 - m_ona;
        m_park   = 0;
        m_inj_en = tst & ij;
        m_dvalid = 0;                                   // DVALID falls with CLK
    endtask

    // one rising edge with the inputs present at it
    task automatic model_rise(int rng, int gn, int tst, int ov);
        int geff, chg, valid, low_range;
        low_range = (rng == 1) || (rng == 2);
        geff = low_range ? gn : 0;                      // x2 only on the 10 uA range
        chg  = (rng != m_range) || (geff != m_gain) || (tst != m_test);
        valid = !m_park && !chg && (rng != 3) && (m_clean >= DISCARD);
        m_ovrf = ov || m_forced;
        // over-range hold for the period starting now
        if (ov) m_hold = OVR_HOLD;
        else if (m_hold > 0) m_hold = m_hold - 1;
        m_forced = (m_hold > 0) && low_range;
        if (m_park || chg) m_clean = 0;
        else if (m_clean < DISCARD) m_clean = m_clean + 1;
        m_range = rng; m_gain = geff; m_test = tst;
        m_test_l  = tst;
        m_r10u    = (rng == 0) || (rng == 3) || m_forced;
        m_r1n     = (rng == 2) && !m_forced;
        m_gb      = geff;
        m_dvalid  = valid;
    endtask

    // ------------------------------------------------------------------ checking
    int failures = 0, checks = 0, n_valid = 0, n_flag = 0, n_inj = 0, n_resets = 0;
    int n_range[4] = '{0, 0, 0, 0};

    task automatic expect_bit(string name, logic got, int want);
        checks++;
        if (got !== want[0]) begin
            failures++;
            if (failures <= 20)
                $display("MISMATCH t=%0t %s: got %b, expected %0d", $time, name, got, want);
        end
    endtask

    task automatic compare_all();
        int gb_code;
        gb_code = {gb3, gb2, gb1} == 3'b000 ? 0 : {gb3, gb2, gb1} == 3'b001 ? 1 :
                  {gb3, gb2, gb1} == 3'b011 ? 2 : {gb3, gb2, gb1} == 3'b111 ? 3 : -1;
        expect_bit("park", park, m_park);
        expect_bit("ona", ona, m_ona);
        expect_bit("onb", onb, 1 - m_ona);
        expect_bit("inj_en", inj_en, m_inj_en);
        expect_bit("r10u", r10u, m_r10u);
        expect_bit("r1n", r1n, m_r1n);
        expect_bit("test_l", test_l, m_test_l);
        expect_bit("dvalid", dvalid, m_dvalid);
        expect_bit("ovrf", ovrf, m_ovrf);
        checks++;
        if (gb_code != m_gb) begin
            failures++;
            if (failures <= 20)
                $display("MISMATCH t=%0t gain bits %b%b%b, expected code %0d", $time, gb3, gb2, gb1, m_gb);
        end
    endtask

    // ------------------------------------------------------------------ stimulus
    integer seed = 20261223;                 // fixed seed: the same stream every run
    int r;
    function automatic int rnd(int n);
        int v;
        v = $random(seed);
        if (v < 0) v = -v;
        return v % n;
    endfunction

    initial begin
        model_reset();
        #1 rst_n = 1'b0;
        #4;
        compare_all();                       // outputs in reset
        rst_n = 1'b1;
        for (int k = 0; k < NCYCLES; k++) begin
            // inputs change mid-low-phase, far from both edges
            if (rnd(100) < 6) range_sel = rnd(4);
            if (rnd(100) < 6) gain_sel = rnd(4);
            if (rnd(100) < 3) test = ~test;
            if (rnd(100) < 8) inj = ~inj;
            ovr = (rnd(100) < 4);
            #10 clk = 1'b1;
            if (!rst_n) begin
                // still in reset: no edge reaches the model
            end else begin
                model_rise(range_sel, gain_sel, test, ovr);
            end
            #1 compare_all();
            if (dvalid) n_valid++;
            if (ovrf) n_flag++;
            if (inj_en) n_inj++;
            n_range[range_sel]++;
            #9 clk = 1'b0;
            model_fall(test, inj);
            #1 compare_all();
            // an occasional asynchronous reset in the low phase
            if (rnd(1000) < 4) begin
                #2 rst_n = 1'b0;
                model_reset();
                n_resets++;
                #1 compare_all();
                #2 rst_n = 1'b1;
                #3;
            end else begin
                #8;
            end
        end
        $display("checks = %0d", checks);
        $display("valid_samples = %0d", n_valid);
        $display("flagged_samples = %0d", n_flag);
        $display("injector_periods = %0d", n_inj);
        $display("resets = %0d", n_resets);
        $display("periods_10u = %0d", n_range[0]);
        $display("periods_100n = %0d", n_range[1]);
        $display("periods_1n = %0d", n_range[2]);
        $display("periods_reserved = %0d", n_range[3]);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
