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
| RST_N | in | asynchronous reset, active low: the park (bank A online and shorted, WE held), the only state that holds WE with the clock stopped. After the supply is up, hold it low for at least 220 us (the startup bench releases it 220 us after a 10 us ramp, its clock starting 0.5 us later, and starts at every corner; released 20 us after the ramp, RE read 194 to 284 mV off VSET, doc/failures.md) |
| RANGE[1:0] | in | 0: 10 uA, 1: 100 nA, 2: 1 nA, 3: reserved (50 pF set, DVALID low) |
| GAIN[1:0] | in | x2, x4, x8, x16 on the 100 nA and 1 nA ranges; the 10 uA range is held at x2 |
| TEST | in | production test mode |
| INJ | in | in test mode, fire the injector in the next window |
| DVALID | out | high while CLK is high for a valid sample, one past the discards (not a settled one: on 10 uA the reads settle from the tenth valid window, see Settling); sample VOUTP - VOUTN at its fall |
| OVRF | out | the sample read now was over range, or integrated on the forced 50 pF set |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Modes

- **Normal.** The control loop holds E; the integrator integrates Iw for a whole clock period on
  the online bank while the other bank is reset; the PGA presents the CDS difference of the
  bank's plates while CLK is high. Two samples are discarded after reset; after a change of
  range, gain or mode three are: the sample read at the changing edge and the next two.
- **Over range.** The sequencer puts the 50 pF set online on the low ranges for 8 periods after
  the last over-range and flags the samples (OVRF). The clocked comparator that raises OVR
  (cells/ovr_comp.spice: OUTP - OUTN against 1.2 (VREFH - VREFL) at CLK's rising edge, a window
  of about 0.35 to 0.95 V on OUTP) is built and characterised on its own (bench ovrcomp), but is
  not yet wired into the macro: in this tree the sequencer's OVR input is held low, so an
  over-range is neither flagged nor caught (signoff/pending, ovr-wiring).
- **Park (RST_N low).** Bank A is online with its plates shorted: the integrator is a follower
  and holds WE; the control loop stays closed. Only RST_N low parks the macro: the sequencer and
  phasegen change levels on clock edges, so with RST_N high a stopped clock leaves the bank that
  was online at the stop integrating Iw until it rails, and WE is not held. To stop the clock,
  hold RST_N low first.
- **Production test (TEST = 1).** Bias from an internal poly resistor off VREFH, control
  amplifier and RE buffer off, CE high-Z, WE open: only digital pins and VREFL, VREFH. With INJ,
  the injector moves Ctest (1 pF MIM) between VREFH and VREFL into WE once a period:
  Itest = Ctest * (VREFH - VREFL) * fs. The tester compares injector-on minus injector-off with
  equation (1); the reads alternate on, off, off, on so that a drift linear in time cancels.

## Timing

Per period T, from CLK's rising edge (phasegen bench, schematic, tt, CI run of 2901ec4; other
corners in the table below): the PGA samples the outgoing bank (about
0.7 ns), the outgoing bank breaks, OUTP/OUTN are preset to VCMR, the incoming bank makes
(t_gap = make - sample, 3.0 ns), the injector fires after the make. CLK falling: the PGA
output stays valid 20.4 ns after the edge (hold), then the PGA auto-zeroes. The bank, park
and injector levels are set half a period ahead by the sequencer (at the falling edge before the
window) and latched by phasegen inside its break window. On the low ranges the PGA's taps close
about 3 us after CLK falls, so the clock there is at most about 100 kHz. Full order: doc/blocks.md.

## Settling

- **After reset, 10 uA range.** The WE-sense low-pass (46 kHz on this range) moves RE from the
  park's level of WE to the running one, and the double-layer capacitance Cdl carries that move
  into the first windows. With the bench cell (Cdl 200 pF, Rct 1 MOhm) at +-10 uA the gain is
  within 0.1 % of its settled value from the tenth valid window on (the window that ends 15 us
  after the first clock edge): the tenth valid window read -2.130 / -2.361 / -1.830 % against
  the 22nd's -2.162 / -2.447 / -1.855 % at tt / ss_cold / ff_hot; the second valid window
  (DVALID's second fall) read 1.06 to 1.45 % high, and the first valid sample after reset reads
  below the settled gain, outside the 3 % gain limit at ss_cold (chain10u, a 22-window variant
  of the deck, signoff sim of each corner on a tree before int_banks' top-plate switches moved
  into p-wells on VREFR, int_core extracted, the other blocks schematic; the CI run of 7c53138
  reads the tenth window -2.160 / -2.428 / -1.826 %). The charge of that move scales with Cdl:
  a 1 nF electrode needs ln 5, about 1.6 more low-pass time constants (3.4 us each), some four
  more windows, to the same residue (an estimate from the exponential, not a run).
- **After reset, 100 nA range.** The first valid samples after reset read high: at ff_hot, at
  +-50 nA through the bench cell, the first one outside 3 % of equation (1), and the reads still
  moved by tenths of a per cent ten windows on (a variant of a whole-chain deck that read every
  window after reset, with the WE-sense switches' p-well still on VSS; not rerun). The range's
  low-pass is 4.6 kHz (34 us): the
  benches read its gain three or more windows after a step (chain100n).
- **After a current step, 100 nA and 1 nA ranges.** The step rows hold the second window after a
  step within 1 % of the settled step (table below). On 1 nA, -0.4 to +0.4 nA with the bench
  cell and a baseline found at Iw = 0 and held: the first window after the step read -0.88 /
  -0.74 / -1.09 % of the settled step, the second +0.00 / -0.01 / +0.02 %, and the settled
  reading -0.20 / -0.20 / -0.27 % against equation (1) (tt / ss_cold / ff_hot; step, signoff sim
  of each corner, int_core extracted, the other blocks schematic, 2026-12-25).
- **After reset on 1 nA, after a range change; the tail after a current step on 10 uA.** Not
  measured on this circuit yet.
- **Clock stopped with RST_N low (the park).** The integrator holds WE as a follower; its
  common-mode feedback node has a DC path (a 1.21 MOhm bleed that the keeper overdrives), so the parked
  state is the one a DC operating point finds: a transient from power-up of the worst pstat
  sample agreed with it within 3 uV on WE, RE and the integrator's outputs (signoff sim deck,
  tt, outside CI).

## Results

The table below is written by `make results RUN="..."` (tools/results_table.py) from one
`signoff run` of signoff/fathomreadout.toml; each figure is marked with where it comes from.
Rows that are not met stand in `signoff/pending` with their reasons. Stretch rows are printed
and gate nothing.

we_leakage is the input current that the chain reports with WE open on the 1 nA range at x2 and
1 kHz (the leak bench): the DC current into WE plus the charge that the switches move into WE
each window (q*fs), as a zero-current reading holds them. The bench reads the two windows after
the first valid one, one on each bank, and gives the larger; the first valid window after reset
reads 4 to 5 pA lower (leak_first_pa). Split by the clock (windows 2 to 6 of variants of the
leak deck at 1 kHz and 500 Hz, ff_hot, default tolerances; signoff sims of the tree of 5d659e2
with int_banks' p-wells on VREFR, int_core extracted, the other blocks schematic): the DC
current into WE is 9.3 pA and the switches move 3.9 fC a window, 3.9 pA at 1 kHz; the
zero-current reading is 12.9 to 13.2 pA at 1 kHz and 11.1 to 11.2 pA at 500 Hz (12.97 to 13.09
pA at 1 kHz with reltol 1e-4). The switches' share scales with the clock.

<!-- results table: generated by tools/results_table.py -->
Run: CI run (.ci/run) of commit 7c53138 on a clean clone, 2026-12-25, green. Figures as signoff printed them (values.csv); status as signoff judged
it (table.md). Source: model, ext+sch (int_core extracted, C only; other blocks
schematic), sch (schematic), logic. A sample run shows its least .. greatest value.

| row | limit | unit | tt | ss_cold | ff_hot | bench | source | status |
|---|---|---|---|---|---|---|---|---|
| gain_10u | at least -3, at most 3 | % | -2.16 | -2.428 | -1.826 | chain10u | ext+sch | met on the schematic |
| int_ota_dc_gain | at least 70 | dB | 80.42 | 82.03 | 75.29 | intota | ext+sch | met on the schematic |
| we_leakage | at most 20 | pA |  |  | 13.23 | leak | ext+sch | met on the schematic |
| re_we_error | at least -10, at most 10 | mV | -3.503 / 2.786 (mean -/+ 3sigma, 30 samples) |  |  | pstat | ext+sch | met on the schematic |
| test_gain_10u | at least -1, at most 1 | % | -1.731 | 1.478 | -1.142 | test10u | ext+sch | missed on the schematic |
| test_gain_100n | at least -1, at most 1 | % | 0.325 | 0.5533 | 0.2315 | test100n | ext+sch | met on the schematic |
| test_gain_1n | at least -1, at most 1 | % | 0.2534 | 0.1809 | 0.2861 | test1n | ext+sch | met on the schematic |
| noise_1n | at most 1 | pA | 3.111 | 2.934 | 3.436 | noise1n | ext+sch | missed on the schematic |
| power | at most 1 | mW | 0.9321 |  |  | power | ext+sch | met on the schematic |
| model_gain_10u | at least -1, at most 1 | % |  |  |  | model | model - transistors | not measured |
| we_leakage_stretch (stretch) | at most 2 | pA |  |  | 13.23 | leak | ext+sch | missed on the schematic (stretch) |
| noise_1n_stretch (stretch) | at most 0.25 | pA | 3.111 | 2.934 | 3.436 | noise1n | ext+sch | missed on the schematic (stretch) |
| chain_tt | at least -3, at most 3 | % | -1.851 |  |  | chain3 | ext+sch | met on the schematic |
| chain_100n | at least -3, at most 3 | % | -1.762 | -8.36 | 2.15 | chain100n | ext+sch | missed on the schematic |
| pm_integrator | at least 45 | deg | 62.84 | 63.79 | 60.74 | stabint | ext+sch | met on the schematic |
| pm_integrator_cm | at least 45 | deg | 52.87 | 54.25 | 50.33 | stabint | ext+sch | met on the schematic |
| pm_pga | at least 45 | deg | 84.94 | 81.84 | 84.62 | stabpga | sch | met on the schematic |
| pm_pga_cm | at least 45 | deg | 85.62 | 86.22 | 84.86 | stabpga | sch | met on the schematic |
| pm_potentiostat | at least 45 | deg | 77.16 | 75.44 | 67.96 | stabpstat | sch | met on the schematic |
| pm_re_buffer | at least 45 | deg | 97.75 | 106 | 84.98 | stabrebuf | sch | met on the schematic |
| startup | at least 1 | count | 1 | 1 | 1 | startup | ext+sch | met on the schematic |
| seq_bench | at most 0 | count | 0 |  |  | seqbench | logic | met |
| seq_reset | at most 0 | count | 0 |  |  | seqreset | logic | met |
| seq_route | at most 0 | count | 0 |  |  | seqflow | logic | met |
| seq_slack_slow | at least 0 | ns | 0.5811 |  |  | seqflow | logic | met |
| seq_slack_fast | at least 0 | ns | 0.1567 |  |  | seqflow | logic | met |
| phasegen_order | at least 1 | count | 1 | 1 | 1 | phasegen | ext+sch | met on the schematic |
| phasegen_t_gap | at least 1.5, at most 5 | ns | 3 | 4.515 | 2.265 | phasegen | ext+sch | met on the schematic |
| phasegen_hold | at least 10 | ns | 20.44 | 26.64 | 16.59 | phasegen | ext+sch | met on the schematic |
| phasegen_swap | at least 6, at most 6 | count | 6 | 6 | 6 | phasegen | ext+sch | met on the schematic |
| phasegen_preset | at least 0.3 | ns | 1.009 | 1.488 | 0.767 | phasegen | ext+sch | met on the schematic |
| chain100n_swap | at least 2, at most 2 | count | 2 | 2 | 2 | chain100n | ext+sch | met on the schematic |
| chain100n_swap_overlap | at most 0.05 | count | 0.01875 | 0.01596 | 0.02053 | chain100n | ext+sch | met on the schematic |
| leak16 | at most 20 | pA |  |  | 4.919 .. 20.65 (6 values) | leak16 | ext+sch | missed on the schematic |
| gain_1n_ext | at least -3, at most 3 | % | -0.133 | -0.1716 | -0.1322 | test1n | ext+sch | met on the schematic |
| step_100n | at least -1, at most 1 | % | -0.03053 | -0.691 | 0.6771 | step | ext+sch | met on the schematic |
| step_1n | at least -1, at most 1 | % | 0.009511 | -0.02505 | 0.01061 | step | ext+sch | met on the schematic |
| ovr_thr_hi | at least 0.93, at most 0.97 | V | 0.953 | 0.957 | 0.955 | ovrcomp | sch | met on the schematic |
| ovr_thr_lo | at least 0.33, at most 0.37 | V | 0.347 | 0.343 | 0.345 | ovrcomp | sch | met on the schematic |
| ovr_delay | at most 50 | ns | 1.209 | 1.469 | 0.7006 | ovrcomp | sch | met on the schematic |
| ovr_kick_diff | at most 1 | fC | 0.3524 | 0.1994 | 0.1851 | ovrcomp | sch | met on the schematic |
| ovr_static_current | at most 15 | uA | 3.797 | 1.322 | 7.961 | ovrcomp | sch | met on the schematic |
| stabint_check_err | at least -1, at most 1 | deg | 0.0179 |  |  | stabint_check | ideal | met |
| stabint_check_worst | at least -1, at most 1 | deg | 0.0014 |  |  | stabint_check | ideal | met |
| stabint_check_nocross | at least 1 | count | 1 |  |  | stabint_check | ideal | met |
| stab_check_err | at least -1, at most 1 | deg | -0.00239 |  |  | stab_check | ideal | met |
| stab_check_nocross | at least 1 | count | 1 |  |  | stab_check | ideal | met |
| stabpga_check_err | at least -1, at most 1 | deg | 0.0003333 |  |  | stabpga_check | ideal | met |
| stabpga_check_nocross | at least 1 | count | 1 |  |  | stabpga_check | ideal | met |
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
