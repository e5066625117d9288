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

Figures from the `.ci/run` of commit 37cc627 on a clean clone (2026-12-24): green (SIGNOFF OPEN
on fathomreadout, every miss in `signoff/pending`; SIGNOFF PASS on int_core), 32.5 minutes on 8
cores and 190.3 CPU-minutes. int_core is drawn
(`layout/int_core.py`, DRC and LVS clean in `signoff/int_core.toml`) and simulated extracted (C
only) in every bench that includes it; the other blocks are schematics. Every unmet row stands
in `signoff/pending` with its reason. `make test` remakes the table in
`build/signoff/fathomreadout/spec/table.md`.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| gain_10u, 10 uA gain vs equation (1), int_core extracted | +-3 % | -1.27 % | -2.02 % | -1.16 % | chain10u | met |
| int_ota_dc_gain | >= 70 dB | 80.4 dB | 82.0 dB | 75.3 dB | intota | met (extracted) |
| we_leakage, 70 C fast | <= 20 pA | | | 18.46 pA | leak | met |
| re_we_error, mean +- 3 sigma, 30 samples, three ranges | +-10 mV | -3.98 / +3.28 mV | | | pstat | met |
| test_gain_10u | +-1 % | -1.19 % | +0.48 % | -2.16 % | test10u | open |
| test_gain_100n | +-1 % | +0.18 % | +0.44 % | +0.09 % | test100n | met |
| test_gain_1n | +-1 % | +0.01 % | -0.00 % | +0.08 % | test1n | met |
| noise_1n (estimate from .noise and kT/C) | <= 1 pA | 2.61 pA | 2.63 pA | 2.52 pA | noise1n | open |
| power at 1.8 V | <= 1 mW | 0.931 mW | | | power | met |
| model_gain_10u | +-1 % | | | | model | not built |
| chain_tt, all three ranges (worst) | +-3 % | -1.39 % | | | chain3 | met |
| chain_100n, x2 / x16 | +-3 % | +1.11 / -1.69 % | +0.51 / -8.39 % | +1.55 / +2.51 % | chain100n | open (ss_cold, x16) |
| step_100n, second window after a step | +-1 % | +0.21 % | -0.64 % | +0.72 % | step | met; first window about -21 % |
| step_1n | +-1 % | +0.02 % | +0.22 % | -0.49 % | step | met |
| leak16, 6 samples | <= 20 pA | | | up to 31.7 pA | leak16 | open |
| pm_integrator / CM | >= 45 deg | 62.8 | 63.8 | 60.7 (CM 50.2 worst) | stabint | met |
| pm_potentiostat | >= 45 deg | 77.2 | 83.2 | 68.5 | stabpstat | met |
| pm_re_buffer | >= 45 deg | 97.8 | 106.0 | 85.0 | stabrebuf | met |
| pm_pga | >= 45 deg | 84.9 | 81.8 | 84.6 | stabpga | met |
| startup | 1 | 1 | 1 | 1 | startup | met |
| phasegen t_gap / hold / preset | 1.5..5 / >= 10 / >= 0.3 ns | 3.0 / 20.4 / 1.01 | 4.52 / 26.6 / 1.49 | 2.27 / 16.6 / 0.77 | phasegen | met |

The project rows (phasegen order, swap and preset; chain100n's swap and overlap, up to 0.020 of
VDD^2; the step rows) are met in the same run. The crossing corners (`make crossings`, `doc/crossings.md`) ran
once on the tree of commit bbae1bd, before the control amplifier's redesign and the later taps on
the low ranges; for the redesigned blocks, stabpstat read 71.1 / 67.0 / 80.4 deg and stabrebuf
86.1 / 83.3 / 104.5 deg at ss_cold_plow / ff_hot_lowv / ff_hot_phigh (signoff sim on commit
ca04208). The noise figure is an estimate from .noise and kT/C.

## Use

From the project's root:

    make chain      # the whole chain at tt on all three ranges: each range's gain error
                    # against equation (1) (signoff sim ... chain3 --corner tt)
    make test       # the project's own tests, then signoff run on each configuration
    make layout     # int_core's GDS from layout/int_core.py (make test builds it too)
    make crossings  # each block's shortest bench at the crossing corners (outside CI)

`make test` needs `signoff`, the project's sign-off tool, on the PATH (with ngspice, Icarus
Verilog, Magic, netgen, KLayout and its Python module, OpenROAD-flow-scripts and the sky130A kit
under PDK_ROOT). The low ranges (100 nA, 1 nA) need a clock of at most about 100 kHz: the PGA's
taps close about 3 us after CLK's falling edge there (doc/blocks.md). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, with its reason. `.ci/run` installs what it uses and runs
`make test`.

The specification's limits are locked in `signoff/fathomreadout.limits.toml`, an unchanged copy
that `signoff/fathomreadout.toml` includes.
