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
        (latches them in its break window; transistor gates and delay chains: every sub-edge
        order) --> every switch
```

Blocks, ports and the switch order: `doc/blocks.md`. The review of the plan and its tests:
`doc/design_review.rst`. Design failures met and their fixes:
`doc/failures.md`.

## Results

Figures from the schematic (no block is drawn yet). Those marked CI come from the `.ci/run` of
commit d24e46e on a clean clone (2026-12-23, started 16:33 UTC), read from its run folders at
17:20 UTC, before the run had finished; the others from `signoff sim` runs of the bench at the
corner named during the same work, on the design of d24e46e unless marked. The run that ends
SIGNOFF OPEN or PASS is the one CI makes on the submitted commit; every unmet row stands in
`signoff/pending` with its reason. `make test` remakes the table in
`build/signoff/fathomreadout/spec/table.md`.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| gain_10u, 10 uA gain vs equation (1) | +-3 % | -1.09 % (CI) | -1.43 % (CI) | -0.94 % (CI) | chain10u | met on the schematic; not extracted (int_core not drawn) |
| int_ota_dc_gain | >= 70 dB | 80.2 dB (CI) | 81.9 dB (CI) | 74.9 dB (CI) | intota | met |
| we_leakage, 70 C fast | <= 20 pA | | | 19.8 pA (CI) | leak | met (stretch 2 pA missed) |
| re_we_error, mean +- 3 sigma, 30 samples | +-10 mV | +8.86 / -4.04 mV | | | pstat | met |
| test_gain_10u | +-1 % | +2.51 % (a) | | | test10u | open |
| test_gain_100n | +-1 % | +8.2 % (a) | | | test100n | open |
| test_gain_1n | +-1 % | no figure (a) | | | test1n | open |
| noise_1n (estimate from .noise and kT/C) | <= 1 pA | 15.2 pA (CI) | | 16.2 pA (CI) | noise1n | open (2.45 pA at tt with the withdrawn redesign (a)) |
| power at 1.8 V | <= 1 mW | 0.916 mW (a) | | | power | met |
| model_gain_10u | +-1 % | | | | model | not built |
| chain_tt, all three ranges | +-3 % | +4.0 % (a, b) (10 uA -1.8, 100 nA -1.0, 1 nA +4.0) | | | chain3 | open |
| chain_100n (worst of x2, x16) | +-3 % | -52 % (a) (x2 +1.2) | -37 % (a) (x2 +0.4) | -120 % (a) (x16 -30) | chain100n | open |
| pm_integrator / _cm | >= 45 deg | 62.4 / 52.8 (CI) | 63.5 / 54.2 (CI) | 59.9 / 50.2 (CI) | stabint | met |
| pm_potentiostat | >= 45 deg | 79.9 (CI) | 81.2 (CI) | 78.7 (CI) | stabpstat | met |
| pm_re_buffer | >= 45 deg | 62.8 (CI) | 66.1 (CI) | 58.2 (CI) | stabrebuf | met |
| pm_pga / _cm | >= 45 deg | 84.9 / 85.6 (CI) | 81.8 / 86.2 (CI) | 84.6 / 84.9 (CI) | stabpga | met |
| startup | 1 | 1 (CI) | 1 (CI) | 1 (CI) | startup | met |
| seq_bench / seq_reset | 0 / 0 | 0 / 0 | | | seqbench, seqreset | met |

(a) With the control-amplifier redesign of commit 14233da, since withdrawn (it missed
re_we_error at 3 sigma): noise, power, chain and test figures with the present control
amplifier come from the CI run of this commit where it had reached them. (b) chain3 read the
first 1 nA window then; the deck now reads the second. The logic's flow rows (seq_route,
seq_slack_slow, seq_slack_fast) were met in the previous CI run and are judged again in this
one; the project rows (phasegen order, t_gap, hold, swap, preset) were met at every corner in
`signoff sim` runs of phasegen.

The 10 uA range converts within 1.5 % at every corner. On the low ranges the bank swap is now
one break and one make at every edge at every corner (R19), the outputs are preset before the
make (R10), and the PGA's plates stay on their references until its auto-zero has settled, so
x2 on 100 nA reads +1.2 % at tt on steady windows; x16 on 100 nA, the 1 nA range, the test mode
and the noise are open (signoff/pending, doc/failures.md).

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
