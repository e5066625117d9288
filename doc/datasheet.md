# fathomreadout datasheet

## What it is

fathomreadout is an amperometric potentiostat readout macro in SKY130 (1.8 V devices,
cap_mim_m3_1) for a wearable electrochemical biosensor chip. It holds one working electrode (WE)
at a set potential against the reference electrode (RE), drives the counter electrode (CE), and
reads the current Iw that flows out of WE on three full-scale ranges:

| range | clock fs | Cint | PGA | output full scale (VOUTP - VOUTN) | test current Itest (1 pF, 0.5 V) |
|---|---|---|---|---|---|
| 10 uA | 800 kHz | 50 pF | x2 | +-0.5 V | 0.4 uA (4 % of full scale) |
| 100 nA | 100 kHz | 4 pF | x2, x4, x8, x16 | +-0.5 V at x2 | 50 nA (half scale) |
| 1 nA | 1 kHz | 4 pF + band-limit load | x2, x4, x8, x16 | +-0.5 V at x2 | 0.5 nA (half scale) |

Transfer, equation (1) ("Amperometric Readout and Electrode Array Chip for Bioelectrochemical
Sensors", A. Mason et al., section II):

    Vout = V(VOUTP) - V(VOUTN) = Iw * Tint / Cint * Cin / Cf,   Tint = 1 / fs

A fully differential folded-cascode integrator with ping-pong Cint banks (no reset dead time)
and a switched-capacitor PGA with correlated double sampling (CDS) read the charge of each clock
period; a two-stage control amplifier with a differential-difference input holds RE against WE;
a charge injector gives production test a known current from two reference levels; a
SystemVerilog sequencer runs it all. Supply 1.62 to 1.98 V, 0 to 70 C. Blocks and switch order: `doc/blocks.md`.

## Pins

| pin | dir | what |
|---|---|---|
| WE | analog | working electrode: the integrator's summing node |
| RE | analog in | reference electrode (buffered by re_buf, about 1000 um2 input devices) |
| CE | analog out | counter electrode, driven by the control amplifier; high-Z in test mode |
| VSET | analog in | set level: E = V(RE) - V(WE) = VSET - VREFL (0.30 to 0.83 V for E = -100 to +430 mV) |
| VREFL | analog in | 0.40 V: the WE potential, the injector's low level; a quiet pin net, source <= 100 ohm |
| VREFH | analog in | 0.90 V: the injector's high level; VCM = (VREFL + VREFH) / 2 on chip |
| IBIAS | analog in | 2 uA sourced into the pin (normal mode); open in test mode |
| VOUTP, VOUTN | analog out | the PGA's differential output, valid while CLK is high; load 2 pF a side |
| CLK | in | the range's clock (800 kHz, 100 kHz, 1 kHz), about 50 % duty |
| RST_N | in | asynchronous reset, active low: the park (bank A online and shorted, WE held) |
| RANGE[1:0] | in | 0: 10 uA, 1: 100 nA, 2: 1 nA, 3: reserved (50 pF set, DVALID low) |
| GAIN[1:0] | in | x2, x4, x8, x16 on the 100 nA and 1 nA ranges; the 10 uA range is held at x2 |
| TEST | in | production test mode |
| INJ | in | in test mode, fire the injector in the next window |
| DVALID | out | high while CLK is high for a valid sample; sample VOUTP - VOUTN at its fall |
| OVRF | out | the sample read now was over range, or integrated on the forced 50 pF set |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Modes

- **Normal.** The control loop holds E; the integrator integrates Iw for a whole clock period on
  the online bank while the other bank is reset; the PGA presents the CDS difference of the
  bank's plates while CLK is high. Two samples are discarded after reset or any change of range,
  gain or mode.
- **Over range.** The sequencer puts the 50 pF set online on the low ranges for 8 periods after
  the last over-range and flags the samples (OVRF). The clocked comparator that raises OVR
  (cells/ovr_comp.spice: OUTP - OUTN against 1.2 (VREFH - VREFL) at CLK's rising edge, a window
  of about 0.35 to 0.95 V on OUTP) is built and characterised on its own (bench ovrcomp), but is
  not yet wired into the macro: in this tree the sequencer's OVR input is held low, so an
  over-range is neither flagged nor caught (signoff/pending, ovr-wiring).
- **Park (reset, or the clock stopped).** Bank A is online with its plates shorted: the
  integrator is a follower and holds WE; the control loop stays closed.
- **Production test (TEST = 1).** Bias from an internal poly resistor off VREFH, control
  amplifier and RE buffer off, CE high-Z, WE open: only digital pins and VREFL, VREFH. With INJ,
  the injector moves Ctest (1 pF MIM) between VREFH and VREFL into WE once a period:
  Itest = Ctest * (VREFH - VREFL) * fs. The tester compares injector-on minus injector-off with
  equation (1); the reads alternate on, off, off, on so that a drift linear in time cancels.

## Timing

Per period T, from CLK's rising edge (phasegen, tt): the PGA samples the outgoing bank (about
0.7 ns), the outgoing bank breaks, OUTP/OUTN are preset to VCMR, the incoming bank makes
(t_gap = make - sample, 3.0 ns at tt), the injector fires after the make. CLK falling: the PGA
output stays valid about 20 ns after the edge (hold), then the PGA auto-zeroes. The bank, park
and injector levels are set half a period ahead by the sequencer (at the falling edge before the
window) and latched by phasegen inside its break window. On the low ranges the PGA's taps close
about 3 us after CLK falls, so the clock there is at most about 100 kHz. Full order: doc/blocks.md.

## Results

The table below is written by `make results RUN="..."` (tools/results_table.py) from one
`signoff run` of signoff/fathomreadout.toml; each figure is marked with where it comes from.
Rows that are not met stand in `signoff/pending` with their reasons. Stretch rows are printed
and gate nothing.

<!-- results table: generated by tools/results_table.py -->
<!-- end of results table -->

## Not built yet

- The Python model of gain error, leakage and noise, its voltammogram replay on the 100 nA
  range and the planted circuit fault that moves a figure of it (signoff/pending: model,
  model_gain_10u, fault-circuit-model): there is no model figure in the table yet.
- The over-range comparator's wiring into the macro and the whole-chain over-range bench
  (signoff/pending: ovr-wiring, overrange-benches).

## Plots

Made by `make plots` from the benches' run folders of the last `make test` (else a signoff sim
at tt). The model's plots (transfer per range, the voltammogram) wait for the model.

- The 1 nA range's noise estimate, bench noise1n at tt (int_core extracted, the other blocks
  schematic): the CDS-weighted input density and its running integral.
  ![noise](noise_1n_bench.png)
- int_core's layout (`make layout-png`).
  ![int_core layout](int_core_layout.png)
