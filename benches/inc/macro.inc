* fathomreadout: the macro as the benches see it: the analog top (cells/readout.spice) and
* the sequencer (rtl/sequencer.sv, compiled by `make rtl` into build/rtl/seq_cosim.vvp) in
* ngspice's d_cosim with Icarus.
*
* seqlogic: the sequencer alone. Its inputs pass adc bridges with one threshold at 0.9 V (two
* thresholds would give an unknown state between them, and Verilog takes 0-x and x-1 as two
* rising edges, so the sequencer would see each clock edge twice) and 50 ps of delay (an
* input buffer); the co-simulation's output delay, 0.3 ns, stands for the flops' clock to
* output; its outputs leave through dac bridges with 0.5 ns edges (the output drivers) into
* phasegen's gates. No order rests on these delays: the bank, park and injector levels are
* set half a period ahead and latched by phasegen (R19). OVR (the comparator, not built yet)
* is held low. Only one Icarus simulation can run in one ngspice run: one seqlogic a deck.
*
* fathomreadout: the whole macro, pins as in doc/blocks.md:
*   WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
*   DVALID OVRF VDD VSS
.include cells/readout.spice

.subckt seqlogic CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L DVALID OVRF VDD VSS
aseqin [CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ VSS]
+ [d_clk d_rst d_r1 d_r0 d_g1 d_g0 d_test d_inj d_ovr] seq_in
aseq [d_clk d_rst d_r1 d_r0 d_g1 d_g0 d_test d_inj d_ovr]
+ [d_ona d_onb d_park d_injl d_r10u d_r1n d_gb1 d_gb2 d_gb3 d_testl d_dvalid d_ovrf] seq_logic
aseqout [d_ona d_onb d_park d_injl d_r10u d_r1n d_gb1 d_gb2 d_gb3 d_testl d_dvalid d_ovrf]
+ [ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L DVALID OVRF] seq_out
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"] delay=0.3n
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.ends seqlogic

.subckt fathomreadout WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0
+ GAIN1 GAIN0 TEST INJ DVALID OVRF VDD VSS
XSEQ CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L DVALID OVRF VDD VSS seqlogic
XRO WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD VSS readout
.ends fathomreadout
