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
            OUTP/OUTN preset to VCMR between break and make, 1 nA band-limit load
        bank plates (Kelvin taps TP/TN) --(CDS)--> pga_sc (binary Cin, Cf, bottom-plate
        switches) + pga_ota --> VOUTP / VOUTN
 bias: IBIAS mirror (TEST: poly resistor off VREFH), VCM divider, class-AB buffers VCMR, VREFR
 rtl/sequencer.sv (levels; bank, park and injector levels half a period ahead) --> phasegen
        (latches them in its break window; transistor gates, a unit delay chain and RC delays:
        every sub-edge order) --> every switch
```

Blocks, ports and the switch order: `doc/blocks.md`. The review of the plan and its tests:
`doc/design_review.rst`. Design failures met and their fixes:
`doc/failures.md`.

## Results

Figures from the schematic (before int_core was drawn), from the `.ci/run` of commit 8a16440 on a
clean clone (2026-12-23, 33 min on 8 cores, 195 CPU-minutes in bench runs; SIGNOFF OPEN). int_core
is now drawn (`layout/int_core.py`, `doc/blocks.md`) and every bench that includes it simulates its
extraction; its own sign-off is `signoff/int_core.toml`. Every
unmet row stands in `signoff/pending` with its reason. `make test` remakes the table in
`build/signoff/fathomreadout/spec/table.md`.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| gain_10u, 10 uA gain vs equation (1) | +-3 % | -1.07 % | -1.39 % | -0.77 % | chain10u | met on the schematic; extracted int_core, tt: -1.06 % (signoff sim) |
| int_ota_dc_gain | >= 70 dB | 80.2 dB | 81.9 dB | 74.9 dB | intota | met |
| we_leakage, 70 C fast | <= 20 pA | | | 19.9 pA | leak | met (stretch 2 pA missed) |
| re_we_error, mean +- 3 sigma, 30 samples | +-10 mV | +9.04 / -8.37 mV | | | pstat | met |
| test_gain_10u | +-1 % | +1.96 % | +2.52 % | -17.7 % | test10u | open |
| test_gain_100n | +-1 % | +1.11 % | +1.25 % | +1.32 % | test100n | open |
| test_gain_1n | +-1 % | +0.31 % | +0.38 % | +0.53 % | test1n | met |
| noise_1n (estimate from .noise and kT/C) | <= 1 pA | 16.5 pA | 16.0 pA | 17.3 pA | noise1n | open |
| power at 1.8 V | <= 1 mW | 0.787 mW | | | power | met |
| model_gain_10u | +-1 % | | | | model | not built |
| chain_tt, all three ranges (worst) | +-3 % | -2.26 % (10 uA -2.26, 100 nA -0.71, 1 nA +0.46) | | | chain3 | met |
| chain_100n (worst of x2, x16) | +-3 % | -66 % (x2 -1.20) | -43 % (x2 -1.55) | -92 % (x2 -1.49) | chain100n | open (x16) |
| pm_integrator / _cm | >= 45 deg | 62.4 / 52.8 | 63.5 / 54.2 | 59.9 / 50.2 | stabint | met |
| pm_potentiostat | >= 45 deg | 79.8 | 81.1 | 78.5 | stabpstat | met |
| pm_re_buffer | >= 45 deg | 61.9 | 65.2 | 57.4 | stabrebuf | met |
| pm_pga / _cm | >= 45 deg | 84.9 / 85.6 | 81.8 / 86.2 | 84.6 / 84.9 | stabpga | met |
| startup | 1 | 1 | 1 | 1 | startup | met |
| seq_bench / seq_reset | 0 / 0 | 0 / 0 | | | seqbench, seqreset | met |
| seq_route / slack slow / slack fast | 0 / >= 0 / >= 0 ns | 0 / 0.58 / 0.16 ns | | | seqflow | met |

The project rows (phasegen order, t_gap, hold, swap, preset; chain100n's swap and overlap) are
met at every corner in the same run. The 10 uA range converts within 1.4 % at every corner and
the whole chain within 2.3 % on all three ranges at tt; x2 on 100 nA reads within 1.6 % at every
corner. x16 on 100 nA, the test mode on 10 uA and 100 nA, and the noise are open
(signoff/pending, doc/failures.md).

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
