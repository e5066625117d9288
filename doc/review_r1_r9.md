# fathomreadout: review table

The plan's review found nine faults (R1 to R9); each fix is in the design, and each has the
test or run that shows it. "Result" is what that test gives now, from the CI run named in the
README (schematic: no block is drawn yet). Cases of the second review of the plan are in
doc/design_review.rst.

| | fault | fix in the design | test or run | result |
|---|---|---|---|---|
| R1 | The bank reset returned the integrated charge into VCM and VREFL | Class-AB buffers VCMR and VREFR (cells/bias.spice) carry the reset charge and are the PGA's phi2 references; the divider only feeds them and the CMFBs; INP stays on the quiet VREFL pin net (cells/readout.spice) | chain10u at +-full scale at every corner (gain_10u); chain10u prints VCMR and VREFR against their inputs at the end of a reset (vcmr_dev_mv, vrefr_dev_mv); bias_tb (block bench): the 12.5 pC step settled at 600 ns | 10 uA gain -1.90 % (tt), -1.12 % (ff_hot); at the end of a reset VCMR is -0.12 mV and VREFR +0.02 mV from their inputs (chain10u, tt); bias_tb settles the 12.5 pC step to 0.005 % (VCMR) and 0.03 % (VREFR) at 600 ns at tt, -0.006 % and -0.069 % at ss_cold; ss_cold of the chain has no operating point yet (open) |
| R2 | WE sat Iw/gm away from VREFL on the 10 uA range | ctrl_amp has a differential-difference input, pairs (VSET, REB) and (INN, VREFL), WE sensed by a gate on INN (cells/ctrl_amp.spice) | pstat: E = -100, 0, +430 mV and Iw = 0, +-10 uA, worst signed error per mismatch sample, 30 samples; stabpstat with the WE-sense path in the loop | mean + 3 sigma +8.91 mV (mean - 3 sigma -4.70 mV) over 30 samples at tt (met); stabpstat 78.7 deg worst |
| R3 | The CDS sample included the switches that carry Iw | Kelvin taps on each bank's own plates (cells/int_banks.spice) | chain10u at +-full scale, gain_10u at ss_cold | -1.90 % at tt at +-full scale; ss_cold not measured (no operating point, open) |
| R4 | The PGA's N-side plate pumped its input CM step into INN | phasegen: auto-zero closes and settles before the taps connect; the taps leave before the plates move to the references (cells/phasegen.spice) | chain100n at x2 and x16 at every corner; the phasegen bench checks the order and the auto-zero time before the taps (az_before_tap_ns) | chain100n x2 -5.2 %, x16 -32 % at tt: open; the order holds (phasegen, auto-zero settles 53 ns before the taps at tt), but the low-range integrator is too slow for the taps' kick to settle within the window |
| R5 | The injector fired inside the gap between the sample and the swap | phasegen fires the injector only after the incoming bank is made, and recharges with the top plate off INN first | test10u, test100n, test1n at every corner; the phasegen bench checks ITN after the make | the phasegen bench finds ITN on after the make at every corner; test10u/100n/1n: open (ss_cold has no operating point; see signoff/pending) |
| R6 | Over-range left WE unheld and nothing flagged it | The sequencer parks a bank in reset (WE held on VREFR), holds the 50 pF set online for 8 periods after OVR and flags those samples (OVRF) | the sequencer's self-checking bench exercises OVR, the hold and the flag; the reset test; the over-range comparator (ovr_comp) is not built yet, so the 2x full-scale, reset and clock-stop benches of the chain are not run | open: ovr_comp not built (signoff/pending) |
| R7 | GAIN x8 and x16 on the 10 uA range could not settle | The sequencer holds x2 on the 10 uA range | seqbench (its reference model checks the hold); the planted fault logic_gain_not_held must fail it; chain100n at x16 | seqbench 0 failures; with the planted fault logic_gain_not_held it reports 1479; chain100n at x16 -32 % (open, as R4) |
| R8 | The noise budget left out the potentiostat loop | ctrl_amp band-limits the loop with a switched Miller capacitor on the 1 nA range, 1000 um2 input pairs | noise1n: .noise of the whole circuit with the loop closed at every corner, CDS weight, kT/C and sampled terms | estimate 15.2 pA at tt, 16.3 pA at ff_hot against 1 pA: open; the potentiostat's noise reaches WE through Rct below about 800 Hz, a path the budget did not count |
| R9 | The CI run was not shown to fit 30 minutes | 1 kHz decks start close to their operating point and read within six periods; pstat is nine DC points a sample; faults aim at short benches | .ci/run prints its wall time and the slowest benches | .ci/run prints its wall time and the slowest bench runs (tools/slowest.py): 19 min 59 s on 8 cores for the run in the README (30 min 25 s for the one before, on a busier machine), 201 CPU-minutes, slowest chain3 at tt (13.9 min) and the test benches (11 to 13 min each) |
