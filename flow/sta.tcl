# Sign-off timing of the routed sequencer at one corner, in openroad (run.sh calls it).
# In (environment): SEQ_ODB routed database, SEQ_SDC constraints, SEQ_CORNER name,
# SEQ_LIB the corner's Liberty, SEQ_RULES the corner's OpenRCX rules, SEQ_SPEF where to
# write the extracted parasitics.
# Out: "wns_<corner>_ns = X", the worse of setup and hold slack (recovery and removal
# included) with a 5 % derate, and "antenna_nets = N" from check_antennas.
# Any error exits non-zero (openroad -exit stops at the first error).

foreach var {SEQ_ODB SEQ_SDC SEQ_CORNER SEQ_LIB SEQ_RULES SEQ_SPEF} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "sta.tcl: $var is not set" }
}
foreach file [list $::env(SEQ_ODB) $::env(SEQ_SDC) $::env(SEQ_LIB) $::env(SEQ_RULES)] {
    if {![file readable $file]} { error "sta.tcl: cannot read $file" }
}

read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed wires, extracted at this corner's RC (max for slow, min for fast)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RULES)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

# 5 % on-chip variation on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# unclocked registers, unconstrained endpoints, loops: reported in the log (not gated here)
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "sta.tcl: no timed path at $::env(SEQ_CORNER) (worst slack '$value')"
    }
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set antennas [check_antennas]
puts "info: $::env(SEQ_CORNER) setup slack $setup ns, hold slack $hold ns"
puts "antenna_nets = $antennas"
puts [format "wns_%s_ns = %.4f" $::env(SEQ_CORNER) [expr {min($setup, $hold)}]]
