// fathomreadout: reset test of the sequencer in Icarus.
//
// Every input but the clock is unknown (x) while RST_N goes from unknown to low; each output
// must be known (0 or 1) during reset. Then the inputs take known values, RST_N rises, and
// the outputs must stay known over 12 periods, checked after each edge. The bench prints
// "unknown_outputs = N", the number of output checks that found an x or z.

`timescale 1ns / 1ps

module tb_reset;
    logic clk = 1'b0, rst_n;
    logic [1:0] range_sel, gain_sel;
    logic test, inj, ovr;
    logic ona, onb, park, inj_en, r10u, r1n, gb1, gb2, gb3, test_l, dvalid, ovrf;
    int unknown = 0, checks = 0;

    sequencer dut (.*);

    task automatic check(string when);
        logic [11:0] outs;
        outs = {ona, onb, park, inj_en, r10u, r1n, gb1, gb2, gb3, test_l, dvalid, ovrf};
        for (int i = 0; i < 12; i++) begin
            checks++;
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN output bit %0d at %s (t=%0t)", 11 - i, when, $time);
            end
        end
    endtask

    initial begin
        range_sel = 2'bxx; gain_sel = 2'bxx; test = 1'bx; inj = 1'bx; ovr = 1'bx;
        #1 rst_n = 1'b0;
        #2 check("reset asserted");
        // clock runs during reset with unknown inputs
        repeat (3) begin
            #5 clk = 1'b1; #1 check("reset, rising edge");
            #5 clk = 1'b0; #1 check("reset, falling edge");
        end
        range_sel = 2'd1; gain_sel = 2'd3; test = 1'b0; inj = 1'b0; ovr = 1'b0;
        #3 rst_n = 1'b1;
        #1 check("reset released");
        repeat (12) begin
            #5 clk = 1'b1; #1 check("rising edge");
            #5 clk = 1'b0; #1 check("falling edge");
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
