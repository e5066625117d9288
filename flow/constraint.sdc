# Timing constraints of the phase and CDS sequencer (rtl/sequencer.sv).
# Units follow the sky130_fd_sc_hd Liberty: ns and pF.
current_design sequencer

# CLK, the bench clock: 800 kHz on the 10 uA range is the fastest (1250 ns), about 50 %
# duty. dv_fall_t is clocked on the falling edge, so dv_rise_t -> dv_fall_t and
# dv_fall_t -> dvalid take half a period (625 ns): intended.
# (ORFS reads the first "set clk_period" or "-period" in this file as its ABC target:
# no comment here may hold that word after a hyphen)
set clk_period 1250.0
create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# Inputs (rst_n, range_sel, gain_sel, test, inj, ovr) change after CLK's rising edge,
# from the bench's registers and the over-range comparator's latch: at the latest 20 %
# of the period after it, never sooner than 1 %. rst_n is released on an edge, so its
# recovery and removal are timed like any other input.
set inputs [all_inputs -no_clocks]
set_input_delay -clock CLK -max [expr {0.20 * $clk_period}] $inputs
set_input_delay -clock CLK -min [expr {0.01 * $clk_period}] $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Outputs go to the analog blocks' switch drivers and the phase generator, which take
# them up to 20 % of the period before the next rising edge; they have no hold time.
set_output_delay -clock CLK -max [expr {0.20 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
# 10 fF: a switch driver's input and a short wire to it
set_load 0.010 [all_outputs]
