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

Blocks, ports and the switch order: `docs/blocks.md`. The review of the plan and its tests:
`docs/review.md` and `doc/design_review.rst`. Design failures met and their fixes:
`docs/failures.md`.

## Results

RESULTS_TABLE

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
