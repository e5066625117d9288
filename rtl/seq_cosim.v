// fathomreadout: the sequencer as ngspice's d_cosim sees it (Icarus, simulation="ivlng").
// Scalar ports only, so that the input vector and the output vector of the d_cosim
// instance map one bit to one port, in the order written here.
`timescale 1ns / 1ps

module seq_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire range1,
    input  wire range0,
    input  wire gain1,
    input  wire gain0,
    input  wire test,
    input  wire inj,
    input  wire ovr,
    output wire ona,
    output wire onb,
    output wire park,
    output wire inj_en,
    output wire r10u,
    output wire r1n,
    output wire gb1,
    output wire gb2,
    output wire gb3,
    output wire test_l,
    output wire dvalid,
    output wire ovrf
);
    sequencer u_seq (
        .clk(clk), .rst_n(rst_n), .range_sel({range1, range0}), .gain_sel({gain1, gain0}),
        .test(test), .inj(inj), .ovr(ovr),
        .ona(ona), .onb(onb), .park(park), .inj_en(inj_en), .r10u(r10u), .r1n(r1n),
        .gb1(gb1), .gb2(gb2), .gb3(gb3), .test_l(test_l), .dvalid(dvalid), .ovrf(ovrf)
    );
endmodule
