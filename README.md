# fathomreadout

An amperometric potentiostat readout macro in SKY130 (1.8 V devices, cap_mim_m3_1) for a wearable
electrochemical biosensor chip. A switched-capacitor integrator and a PGA with correlated double
sampling read one working electrode on 10 uA, 100 nA and 1 nA full-scale ranges, clocked from the
bench at 800 kHz, 100 kHz and 1 kHz; a control amplifier with a differential-difference input
holds RE against WE; a charge injector gives production test a known current from two reference
levels and digital pins; a SystemVerilog sequencer runs it. Supply 1.62 to 1.98 V, 0 to 70 C.

The output follows equation (1) of "Amperometric Readout and Electrode Array Chip for
Bioelectrochemical Sensors" (A. Mason et al., section II):

    Vout = V(VOUTP) - V(VOUTN) = Iw * Tint / Cint * Cin / Cf,   Tint = 1 / fs

with Iw the current out of the WE pin into the cell.

## Block diagram

```
 VSET,VREFL --(DDA: (VSET,REB) + (WE,VREFL))-- ctrl_amp --> CE --[cell: Rce, Rs, Rct||Cdl||Iw]-- WE
 RE --re_buf--> REB                                                                            |
 VREFL (quiet pin net) --> INP of int_core                                                      |
 injector: Ctest top --> WE (int_core switch) / VREFR, bottom VREFH / VREFL                     |
 int_core: folded-cascode FD OTA + SC-CMFB + the switches on WE <-------------------------------+
 int_banks: ping-pong CINT banks A/B (4 pF + 46 pF), range select, Kelvin taps, park short,
            1 nA band-limit load
        bank plates (Kelvin taps TP/TN) --(CDS)--> pga_sc (binary Cin, Cf, bottom-plate
        switches) + pga_ota --> VOUTP / VOUTN
 bias: IBIAS mirror (TEST: poly resistor off VREFH), VCM divider, class-AB buffers VCMR, VREFR
 rtl/sequencer.sv (both clock edges, levels) --> phasegen (transistor gates and delay chains:
        every sub-edge order) --> every switch
```

Blocks, ports and the switch order: `doc/blocks.md`. The review of the plan and its tests:
`doc/design_review.rst`. Design failures met and their fixes:
`doc/failures.md`.

## Results

From `signoff run signoff/fathomreadout.toml` in `.ci/run` on a clean clone of commit 3dea4c2
(2026-12-23, 07:37 UTC, 20 min), which ended SIGNOFF OPEN: every unmet row stands in
`signoff/pending` with its reason. Every figure is from the schematic (no block is drawn yet).
An earlier run on d16f7f1 gave the same figures. `make test` remakes the table in
`build/signoff/fathomreadout/spec/table.md`. "no op": the
whole chain finds no operating point at ss_cold yet (the CM keepers' pseudo-resistors barely
conduct at 0 C).

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| gain_10u, 10 uA gain vs equation (1) | +-3 % | -1.90 % | no op | -1.12 % | chain10u | open (ss_cold; not extracted) |
| int_ota_dc_gain | >= 70 dB | 80.2 dB | no op | 74.8 dB | intota | open (ss_cold) |
| we_leakage, 70 C fast | <= 20 pA | | | not measured | leak | open (co-simulation stops) |
| re_we_error, mean +- 3 sigma, 30 samples | +-10 mV | +8.91 / -4.70 mV | | | pstat | met |
| test_gain_10u | +-1 % | +1092 % | no op | -123 % | test10u | open |
| test_gain_100n | +-1 % | -20.5 % | no op | +135 % | test100n | open |
| test_gain_1n | +-1 % | not measured | no op | -94.5 % | test1n | open |
| noise_1n (estimate from .noise and kT/C) | <= 1 pA | 15.2 pA | timed out | 16.3 pA | noise1n | open |
| power at 1.8 V | <= 1 mW | 0.779 mW | | | power | met |
| model_gain_10u | +-1 % | | | | model | not built |
| chain_tt, all three ranges | +-3 % | +80.1 % (10 uA -2.0, 100 nA +80.1, 1 nA -39.7) | | | chain3 | open |
| chain_100n (worst of x2, x16) | +-3 % | -32.1 % (x2 -5.2) | no op | -59.0 % (x2 +0.6) | chain100n | open |
| pm_integrator | >= 45 deg | 62.2 | 63.3 | 59.7 | stabint | met |
| pm_integrator_cm | >= 45 deg | 52.6 | 53.8 | 50.2 | stabint | met |
| pm_pga | >= 45 deg | 84.9 | 81.9 | 84.6 | stabpga | met |
| pm_pga_cm | >= 45 deg | 87.4 | 87.6 | 87.3 | stabpga | met |
| pm_potentiostat | >= 45 deg | 79.9 | 81.2 | 78.7 | stabpstat | met |
| pm_re_buffer | >= 45 deg | 62.8 | 66.1 | 58.2 | stabrebuf | met |
| startup | 1 | 0 (VCM 47 mV high) | not measured | 0 (VCM 29 mV high) | startup | open |
| seq_bench, failures | 0 | 0 | | | seqbench | met |
| seq_reset, unknown outputs | 0 | 0 | | | seqreset | met |
| seq_route, violations | 0 | 0 | | | seqflow | met |
| seq_slack_slow / _fast, 5 % derate | >= 0 ns | +0.786 / +0.225 ns | | | seqflow | met |

Project rows (phasegen order, t_gap 2.0 to 4.0 ns, phi2 hold 16 to 35 ns, and the margin
measurements' own checks) are met.

The 10 uA range works as designed: +10 uA and -10 uA read +0.490 V and -0.492 V against
+-0.500 V (chain10u, tt). The low ranges do not yet: the integrator OTA (1.75 MHz with its load)
is too slow for a feedback factor of about 2 %, so the kicks of the bank swap and of the PGA's
taps have not settled at the end of a window. The test-mode benches' figures show that their
production-test copy is not working yet. The noise misses by a factor of 15: the potentiostat's
noise reaches WE through the cell's Rct below about 800 Hz.

## Use

Two commands, from the project's root:

    make chain     # the whole chain at tt on all three ranges: each range's gain error
                   # against equation (1) (signoff sim ... chain3 --corner tt)
    make test      # the project's own tests, then signoff run on each configuration

`make test` needs `signoff`, the project's sign-off tool, on the PATH (with ngspice, Icarus
Verilog, OpenROAD-flow-scripts and the sky130A kit under PDK_ROOT). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, with its reason. `.ci/run` installs what it uses and runs
`make test`.

The specification's limits are locked in `signoff/fathomreadout.limits.toml`, an unchanged copy
that `signoff/fathomreadout.toml` includes.
