fathomreadout: design review table
==================================

Every finding of the reviews of the design (R1 to R32) and the project's own review cases,
each with its fix, the test or run that shows it, and its result now. Figures are from the
schematic of every block but int_core, which every bench that includes it simulates extracted
from its drawn layout (C only), from ``signoff sim`` runs of the benches named at the corner
named, on the design of the commit that carries this table, unless a line names the CI run of
the README. Unmet rows stand in ``signoff/pending``.

Review of the plan (R1 to R9)
-----------------------------

**R1. The bank reset returned the integrated charge into VCM and VREFL.**

- Fix: Class-AB buffers VCMR and VREFR (cells/bias.spice) carry the reset charge and are the PGA's phi2 references; the divider only feeds them and the CMFBs; INP stays on the quiet VREFL pin net (cells/readout.spice).
- Test: chain10u at +-full scale at every corner (gain_10u); chain10u prints VCMR and VREFR against their inputs at the end of a reset (vcmr_dev_mv, vrefr_dev_mv); bias_tb (block bench): the 12.5 pC step settled at 600 ns.
- Result now: chain10u: -1.07 % at tt, -1.39 % at ss_cold, -0.77 % at ff_hot (gain_10u, schematic, CI run of 8a16440); at the end of a reset VCMR is -0.10 mV and VREFR +0.02 mV from their inputs at tt (chain10u).

**R2. WE sat Iw/gm away from VREFL on the 10 uA range.**

- Fix: ctrl_amp has a differential-difference input, pairs (VSET, REB) and (INN, VREFL), WE sensed by a gate on INN (cells/ctrl_amp.spice).
- Test: pstat: E = -100, 0, +430 mV and Iw = 0, +-10 uA, worst signed error per mismatch sample, 30 samples; stabpstat with the WE-sense path in the loop.
- Result now: pstat (the first circuit's ctrl_amp, nine points at 10 uA): see the README's table; stabpstat as in the README.

**R3. The CDS sample included the switches that carry Iw.**

- Fix: Kelvin taps on each bank's own plates (cells/int_banks.spice).
- Test: chain10u at +-full scale, gain_10u at ss_cold.
- Result now: chain10u at +-full scale: -1.07 % at tt, -1.39 % at ss_cold, -0.77 % at ff_hot (CI run of 8a16440).

**R4. The PGA's N-side plate pumped its input CM step into INN.**

- Fix: phasegen: auto-zero closes and settles before the taps connect; the taps leave before the plates move to the references (cells/phasegen.spice).
- Test: chain100n at x2 and x16 at every corner; the phasegen bench checks the order and the auto-zero time before the taps (az_before_tap_ns).
- Result now: The architecture's order left the PGA's bottom plates floating on the tap node while the auto-zero restored the virtual grounds; the plates now stay on their references until the auto-zero has settled. At x16 200 ns was not enough (XP - XN still 3 to 5 mV from a full-scale read when the taps closed): on the 100 nA and 1 nA ranges REF falls 1.4 to 2.1 us after CLK's falling edge (10 uA range: about 190 ns). The N tap also took Cn * (V(INN) - VREFR) from INN each period, 16 pF at x16: its x8 and x16 sections no longer tap (4 pF tapped at x8 and x16). chain100n: see the README's table (CI run of 3caabe9, x2 / x16: +1.10 / +2.48 % at tt, +0.54 / -1.12 % at ss_cold, +1.56 / +5.52 % at ff_hot; open at ff_hot).

**R5. The injector fired inside the gap between the sample and the swap.**

- Fix: phasegen fires the injector only after the incoming bank is made, and recharges with the top plate off INN first.
- Test: test10u, test100n, test1n at every corner; the phasegen bench checks ITN after the make.
- Result now: The phasegen bench checks ITN after the make at every corner (order_ok = 1 at tt, ss_cold, ff_hot); test10u +1.96 % at tt (open, see R14).

**R6. Over-range left WE unheld and nothing flagged it.**

- Fix: The sequencer parks a bank in reset (WE held on VREFR), holds the 50 pF set online for 8 periods after OVR and flags those samples (OVRF).
- Test: the sequencer's self-checking bench exercises OVR, the hold and the flag; the reset test; the over-range comparator (ovr_comp) is not built yet, so the 2x full-scale, reset and clock-stop benches of the chain are not run.
- Result now: ovr_comp is built (cells/ovr_comp.spice: two continuous differential-difference comparators and a flip-flop clocked at CLK's rising edge) and judged on its own by the ovrcomp bench at every corner: thresholds 0.953 / 0.347 V on OUTP, delay 1.21 ns, differential kick 0.35 fC, 3.8 uA (tt, schematic, signoff sim); 0.957 / 0.343 V, 1.47 ns, 0.20 fC, 1.3 uA (ss_cold). It is not yet wired into readout, and the whole-chain bench of R6 is not in the tree (signoff/pending: ovr-wiring, overrange-benches); the park and the no-bank park are in phasegen.

**R7. GAIN x8 and x16 on the 10 uA range could not settle.**

- Fix: The sequencer holds x2 on the 10 uA range.
- Test: seqbench (its reference model checks the hold); the planted fault logic_gain_not_held must fail it; chain100n at x16.
- Result now: seqbench 0 failures; with the planted fault logic_gain_not_held it reports 1479.

**R8. The noise budget left out the potentiostat loop.**

- Fix: ctrl_amp band-limits the loop with a switched Miller capacitor on the 1 nA range, 1000 um2 input pairs.
- Test: noise1n: .noise of the whole circuit with the loop closed at every corner, CDS weight, kT/C and sampled terms.
- Result now: noise1n runs with the loop closed (its latches now set by the bench, R19); open, see the README's table.

**R9. The CI run was not shown to fit 30 minutes.**

- Fix: 1 kHz decks start close to their operating point and read within six periods; pstat is nine DC points a sample; faults aim at short benches; phasegen's slow phases are single RC delays; the test decks read four windows (on, off, off, on).
- Test: .ci/run prints its wall time and the slowest benches.
- Result now: the CI run of 37cc627 took 32.5 min on 8 cores and 190.3 CPU-minutes (f9ac550: 210.7). The cuts: test100n and test1n read from windows 7 and 4 (the WE-sense low-pass off INN in test mode), chain3's 10 uA and 100 nA segments 8 and 16 periods. A cheaper pstat (the readout less phasegen) was tried and not taken (doc/failures.md).


Second round: the first circuit (R10 to R14), the review of its fixes (R15 to R18), the trial
(R19)
-------------------------------------------------------------------------------------------

**R10. The make stepped INN by the outgoing window's swing, and the loop chased it.**

- Fix: OUTP and OUTN preset to VCMR between the break and the make (int_banks, PRE from
  phasegen, released three gates before the make); reads on windows in steady state; the
  WE sense passes a 4.6 kHz low-pass inside ctrl_amp (R15). The integrator's SC-CMFB shares
  its Cs with Cc only from the preset to about 30 ns after the make (CMBI), while OUTP and OUTN
  sit at VCMR: shared at mid-window it kicked WE by 7 to 9 mV every period, and the loop
  carried that into the reads after a step (doc/failures.md).
- Test: chain100n prints INN's step at the make at 80 nA and the swap; phasegen checks PRE
  between break and make and that the share never overlaps the refresh; the step bench.
- Result now: step bench, 100 nA, second window after a -40 to +40 nA step: +0.64 / +0.23 / +1.14 % (tt / ss_cold / ff_hot, CI run of 3caabe9; +5.0 % at tt with the share at mid-window); INN's step at the make at 80 nA is printed by chain100n.

**R11. The 1 nA range starved the control amplifier.**

- Fix: ctrl_amp and re_buf at about 14 uA per 1000 um2 PMOS-lvt input device, degenerated
  mirrors, one compensation on every range, no bias switching; the WE-sense pair stays in the
  loop on every range (R23). A first try (commit 14233da) switched pair 2's tail through a series switch, whose 11 mV drop
  gave pair 2 about 17 % less gm than pair 1, so the WE sense cancelled only part of WE's
  Iw-proportional offset (pstat: 0.43 mV/uA); with equal tails and nothing in series about
  0.04 mV/uA is left (pstat, nominal, tt).
- Test: noise1n with the loop closed, each block's share printed.
- Result now (signoff sim, int_core extracted): noise1n 3.11 / 2.93 / 3.44 pA (tt / ss_cold /
  ff_hot); still over 1 pA: q_int 3.03 fC at tt, of which ctrl_amp 2.38 fC and re_buf 1.67 fC
  (the 1/f of the 1000 um2 input devices and their mirrors), the integrator core 0.68 fC.

**R12. The CM keepers left ss_cold without an operating point.**

- Fix: the cause was the keeper's tail (nfet_01v8 w=0.42 l=20 has no DC solution at ss, 0 C
  with Vds under 0.15 V); the new keepers (R16) use w=0.5.
- Test: every bench at ss_cold; startup at every corner.
- Result now: intota 80.2 / 81.9 / 74.9 dB (tt / ss_cold / ff_hot); startup met at every corner;
  chain10u and chain100n run at ss_cold.

**R13. The SC-CMFB refreshed from the VCM divider.**

- Fix: both SC-CMFBs refresh from VCMR.
- Test: startup (VCM within 5 mV of its divider value) at every corner.
- Result now: VCM within 0.3 uV of its divider at tt, ss_cold and ff_hot (startup).

**R14. The test-mode benches read one window each, right after reset.**

- Fix: four reads after the settling windows, on, off, off, on, averaged (eight before; four
  cancel a linear drift and cost less CI time): test10u reads windows 10 to 13, test100n 7 to
  10, test1n 4 to 7. In test mode the WE-sense low-pass is off INN (review case 5), and the
  external copies start with it on VREFL.
- Test: test10u, test100n, test1n at every corner.
- Result now: CI runs of 4077cfa and f9ac550 (tt / ss_cold / ff_hot): test10u -1.19 / +0.48 / -2.16 %
  (open), test100n +0.30 / +0.53 / +0.25 %, test1n +0.06 / +0.02 / +0.07 % (met). On 10 uA
  Itest is 4 % of full scale (20 mV at x2) and the test copy's reads still drift over windows 10
  to 13; from window 6 it read +0.15 % at tt but had not recovered from the park at ff_hot.

**R15. With pairs biased for noise the WE-sense loop lost its margin.**

- Fix: a 0.86 MOhm / 40 pF low-pass (4.6 kHz) on the WE sense inside ctrl_amp, one Miller
  compensation (50 pF, 5.9 kOhm) on every range.
- Test: stabpstat in both input modes at every corner, with the integrator's input impedance
  stand-ins.
- Result now (signoff sim, schematic): stabpstat 77.2 / 75.4 / 68.0 deg (tt / ss_cold /
  ff_hot), worst of the three WE-sense modes; stabrebuf 97.8 / 106.0 / 85.0 deg.

**R16. A gate-sensed keeper of weak-inversion pairs would saturate at full scale.**

- Fix: source followers into a poly resistor pair, the average compared once with a replica
  follower on VCM, in both OTAs.
- Test: output CM at the end of a full-scale window.
- Result now: integrator -19.4 mV at 10 uA full scale at tt (int_tb), -6.9 mV at ss_cold;
  -1.1 mV at the end of a 100 nA full-scale window (chain100n, tt); PGA -0.4 mV (chain100n, tt).

**R17. The 1 nA noise budget did not close; a first-window step row contradicted the band
limit.**

- Fix: the potentiostat at about 14 uA per input device (R11); the step row judges the second
  window (benches/step.sp: -40 to +40 nA on 100 nA and -0.4 to +0.4 nA on 1 nA, both at x2,
  against the settled reading).
- Test: noise1n with each block's share (q_int_BLOCK_fc, integrated from f_low_hz = 0.1 Hz);
  the step bench (rows step_100n, step_1n).
- Result now: noise1n open at 2.5 pA (R11 gives the shares); stabpstat reads 216 nV/rtHz at
  10 Hz and 30 nV/rtHz at 1 kHz referred to RE - WE with the sense off (tt; 265 and 37 nV/rtHz
  on the 1 nA range with the sense on INN, signoff sim), the kit's PMOS-lvt
  1/f at 1000 um2, against 15 nV/rtHz and a 10 Hz corner. Step bench: step_100n +0.64 / +0.23 / +1.14 %, step_1n +0.00 / +0.17 / -0.48 % (tt / ss_cold / ff_hot, CI run of 3caabe9); the first window after the step reads about -19 % on 100 nA (the input time constant with the 4.6 kHz WE-sense low-pass).

**R18. WE sits Iw*Zin off, not Iw/gm.**

- Fix: the WE sense on every range, low-passed on 10 uA and 100 nA, INN straight onto it on 1 nA.
- Test: pstat at zero and full scale on the 10 uA, 100 nA (x16) and 1 nA ranges.
- Result now (signoff sim, schematic, tt): -3.79 / +2.63 mV at mean +- 3 sigma over 30 samples
  (ten points a sample: 10 uA at -FS, 0, +FS and E = -100, +430 mV; 100 nA x16 and 1 nA at
  +-FS and E = +165 mV); nominal worst -0.66 mV. The first circuit read +9.04 / -8.37 mV on
  10 uA alone.

**R19. In the whole chain the bank swap was make-before-break.**

- Fix: the sequencer sets the bank, park and injector levels at the falling edge before the
  window; phasegen latches them inside its break window; the co-simulation's bridges carry
  explicit delays (50 ps in, 0.3 ns clock to output, 0.5 ns edges).
- Test: the phasegen bench with the sequencer's own levels (swap_changes = 6 over three edges);
  chain100n counts the state changes of the bank switches per edge and their overlap.
- Result now: one break and one make at every edge at tt, ss_cold and ff_hot (chain100n and
  phasegen); overlap 0.016 to 0.020 of VDD^2 in chain100n (a whole signoff run of the merged
  tree before commit 75679a5, int_core extracted), under 0.006 before the layout merge.

Third round: the landed circuit (R20 to R27) and the review of its fixes (R28 to R32)
---------------------------------------------------------------------------------------

**R20. The 10 uA gain was read while the cell still settled.**

- Fix: the WE-sense low-pass is 46 kHz on the 10 uA range (a switch shorts 0.77 of RF's
  0.86 MOhm on R10U, ``cells/ctrl_amp.spice``), so the interface settles ten times faster after
  the park; chain10u reads the tenth valid window, with the eighth and ninth printed beside it
  (``benches/chain10u.sp``). No level is typed in or preset: a trial that preset the low-pass
  from the mean of WE over an early window (a bench sample-and-hold in the same run) left the
  reads moving for five more windows, and a two-pass deck (alterparam and reset) cannot rerun
  the co-simulated sequencer ("This VVP simulation has already run").
- Test: gain_10u at every corner on the tenth window; a long variant of the deck reading 22
  windows at each corner, outside CI (a copy of the deck with ``tran 2n 48.65u 0 50n`` and a
  measure a window, ``signoff sim signoff/fathomreadout.toml chain10u --corner C``).
- Result now: the tenth window read -2.130 / -2.361 / -1.830 % at tt / ss_cold / ff_hot, and the
  22nd -2.162 / -2.447 / -1.855 % (15 us, 4.4 low-pass time constants later; windows 20 to 22
  within 0.01 %): the CI read is within 0.033 / 0.086 / 0.025 % of the settled one. The
  second window, read before, was 1.45 / 1.06 / 1.32 % higher. gain_10u in the CI run: see the README.
- Open: chain3's 10 uA segment and test10u's external copies read earlier windows (chain3 its
  fifth valid window, test10u windows 10 to 13); chain3 is not extended (CI time).

**R21. The PGA lost about 1 % of gain at full-scale swing.** Open (the next issue's work): no
change to pga_ota or int_core's swing; no pga_tb row yet.

**R22. Every plate that meets INN carried V(INN) - VREFR into it.** Open: a first cut of the
VREFR servo (R28's form) made leak16 worse (15.4 to 92.4 pA over 6 samples at ff_hot) and left
chain100n x16 at -3.06 % at tt; not taken (``doc/failures.md``, ``signoff/pending``
vrefr-servo). The N side still taps 4 pF at x8 and x16.

**R23. The low-passed WE sense turned a change of current into a tail.**

- Fix on 10 uA: the 46 kHz low-pass (R20) shortens the tail tenfold.
- Not taken on 100 nA: with the WE-sense pair out on 100 nA the interface sits Iw * Zin off WE's
  mean and the cell's Rct carries Iw * Zin / Rct past the integrator: test100n read +1.70,
  +1.28 and +1.30 % over three sets of four windows at tt (a row met before), the external gain
  0.9 % under the sense-on tree's. The pair stays in on 100 nA with the 4.6 kHz low-pass.
- Test: stabpstat in three modes (10 uA, 100 nA, 1 nA) at every corner; pstat with 100 nA at
  x2 (+-100 nA) and x16 (+-12.5 nA).
- Result now: stabpstat 77.16 / 75.44 / 67.96 deg at tt / ss_cold / ff_hot (signoff sim);
  re_we_error in the CI run (README). Open: the 100 nA tail (``signoff/pending``, r23-sense-100n).
- Reversed on 1 nA: with the pair out, Rct carried V(OUTP)/A past the integrator (test1n:
  -4.25 % at tt), hidden by the benches' VSET servo. Pair 2 now senses INN directly:
  test_gain_1n +0.17 / +0.15 / +0.19 %.

**R24. No block of the 1 nA noise estimate was within its share.** Open (the next issue's work).

**R25. In the park the integrator's CMFB node had no DC path.**

- Fix: a 1.21 MOhm bleed (res_high_po) from the CMFB node to VBN, which the keeper (75 nA)
  overdrives; drawn right of the CMFB capacitors (``cells/int_core.spice``,
  ``layout/int_core.py``; int_core's DRC and LVS clean).
- Test: pstat at 30 samples; the worst sample's DC point against a transient from power-up;
  the park's ripple in a transient at its worst point.
- Result now: pstat (signoff sim, 30 samples, tt) -4.63 / +3.80 mV with the whole macro,
  all 30 found; -3.90 / +3.17 mV with the readout less phasegen and the 100 nA points of R23
  (CI run of 1221952); the worst sample's power-up transient within 3 uV of its DC point on WE, RE,
  OUTP, OUTN and CMFB; no 1 MHz ripple (under 0.01 uV in WE): the 25 uV seen before came from
  the earlier deck's steps (``doc/failures.md``, "The park"). pstat now runs the readout less
  phasegen (``cells/readout_analog.inc``).

**R26. On 10 uA the test copy was still recovering from the park when read.**

- Found: int_core's VBN (IB_INT) in the test copy: the copy has no bias in the park (TEST low
  in reset, IBIAS open), and VBN slews for about 8 windows at ff_hot after the park ends.
- Trial (not taken): a start-up boost in bias brought VBN up within a window; test10u still read
  -1.39 % (tt) and -1.62 % (ff_hot). A carry-over of 1.5 to 2.5 % of the packet from an
  injector-on window into the next window is left, cause not found (``doc/failures.md``).
- Result now: test_gain_10u open (``signoff/pending``); one recorded attempt of this round.

**R27, R31. CI was more than twice over its means; the listed cuts did not close it.**

- Cuts made: pstat runs the readout less phasegen, its points in one DC sweep of a path variable
  (34.5 CPU-seconds a sample against 78 for the whole macro, signoff sim of 2 and 5 samples,
  tt). The low-pass speeds (R20) let chain10u read a settled window, which costs more windows
  (12.6 against 4.5).
- Not made: a shorter start-up reset (RE still 194 to 284 mV off at 36.7 us with the reset at
  30 us); reading the 1 kHz leakage window after 10 us windows (21.8 against 18.5 pA at ff_hot:
  the history moves the read); simulator options (trtol and itl4 changed nothing, bypass moved the
  gain by 8 %, gear took 1.3 times as long, xmu moved the reads by 0.1 %).
- Test: ``.ci/run`` prints the slowest runs and the budget by deck (``tools/ci_budget.py``:
  windows, CPU-seconds a window, CPU-minutes).
- Result now: the CI run of 1221952 on a clean clone took 33 min 3 s on 8 cores and 201.0
  CPU-minutes by tools/slowest.py (test10u 37.8, test100n 32.4, test1n 27.4, chain10u 20.7, pstat
  19.0, chain3 15.5, chain100n 13.6, step 10.9, leak16 6.8, startup 5.2, others 11.7). Scale to
  the machine that counted 431.6 for the landed tree: test10u at tt of the landed tree and of this
  one, side by side on this machine, 11.6 CPU-minutes each; that machine's test10u runs averaged
  22.0 (1.90 times), and this run's own test10u at tt took 12.5 under CI's load (1.76 times): 354
  to 381 CPU-minutes there, against 431.6, still over 150 (``signoff/pending``, ci-budget). The
  three test decks (three macros each, 8.6 to 14.6 windows) take half of it; every whole-circuit
  window costs 13 to 64 CPU-seconds, nearly all of it in the few nanoseconds after each clock edge
  (a profile of chain10u at tt, five windows: 1,398 of 2,935 timepoints lie within 5 ns after
  CLK's rising edges and 15 ns after its falling ones).

**R28. A slow VREFR servo read wrong after every change.** Open with R22.

**R29. A 60 dB gain floor cannot give the PGA 0.3 % at x16.** Open (the next issue's work).

**R30. Area alone cannot bring the potentiostat and int_core to their noise shares.** Open (the
next issue's work).

**R32. Holding the refresh on does not define the park's CMFB node.** Fixed by R25's bleed.

The project's own review cases
------------------------------

Four cases found by reading the plan and the specification, each checked against the first
circuit and again against the second, and a fifth found in the second circuit's test reads.

1. The control amplifier's input pairing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's chain diagram grouped the differential-difference inputs as (VSET, VREFL) and
(RE_BUF, INN). Each pair then sees the whole cell potential E: at E = 430 mV a 1000 um2 pair is
fully steered, its gm vanishes, and tail mismatch rather than VSET sets CE, so the RE-to-WE
error can reach hundreds of millivolts while benches held near E = 0 all pass.

In the design: ``cells/ctrl_amp.spice`` pairs (VSET +, REB -) and (INN +, VREFL -); both
differential inputs sit near zero at any E (``doc/blocks.md``). ``benches/pstat.sp`` runs
E = -100, 0 and +430 mV, each at Iw = 0 and +-10 uA, and the figure is the worst of the nine,
signed, per mismatch sample. Status: fixed.

2. The PGA tap turns offset into working-electrode current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every period the N-side Cin plate moves from VREFR to INN and takes Cin * (V(INN) - VREFR) from
the working electrode. That difference holds the integrator's offset and the VREFR buffer's;
at x16 on the 1 nA range (Cin = 16 pF) 2 mV is 32 fC per 1 ms, 32 pA against the 20 pA
leakage limit, and the leak row, at x2 and with no mismatch, does not see it.

In the design: the VREFR buffer's own offset is now small (systematic 0.03 mV, sigma 0.72 mV
over 30 samples at tt, bias_tb); the integrator's input offset stays in the difference. The x8
and x16 sections of the N side no longer tap (4 pF tapped at x8 and x16 instead of 8 and 16).
benches/leak16.sp runs the leakage bench at x16 over 6 mismatch samples at ff_hot (row leak16).
Result: 4.9 to 20.7 pA over 6 samples at ff_hot with 4 pF tapped, windows 2 and 3 (signoff
sim; 9.7 to 128 pA with all 16 pF tapped, first valid window, CI-tree run of the merged layout).
The auto-zero of VREFR against INN is not built. Status: open, listed in ``signoff/pending``
(leak16).

The leak row (CI run of 4ba7029) read the first valid window, 17.96 pA, 4 pA under later windows
(22 pA, signoff sims, ext+sch, ff_hot). Fix: top-plate switches in p-wells on VREFR; leak and
leak16 read windows 2 and 3.

3. DVALID marked the moment the PGA output is about to be destroyed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan had DVALID at CLK's falling edge, the same edge that starts taking the PGA's plates
off the references and closing the auto-zero switches a few nanoseconds later; a user sampling
while DVALID is high would read the auto-zero level.

In the design: DVALID is high while CLK is high for a valid sample, and the user samples at its
falling edge (``rtl/sequencer.sv``); phasegen holds phi2 for about 20 ns after that edge
(``cells/phasegen.spice``; the phasegen bench prints hold_ns, a project row holds it at 10 ns
or more). Every chain bench reads the output where DVALID falls. Status: fixed.

4. The noise bench covered one switch state only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Running .noise only in the integrating state misses the reference buffers' noise frozen on the
bank when its reset ends and the buffers' and PGA OTA's noise in the phi2 output; with wideband
buffers this alone can exceed the 0.1 fC budgeted.

In the design: ``benches/noise1n.sp`` also runs .noise in the bank-reset and phi2 states and
refers their sampled noise to the input through Cint, added by root-sum-square
(``tools/readout_meas.py``). The sampled terms it adds are small (0.37 fC from the reset,
0.55 fC in phi2, at tt); the estimate misses the limit through the integrating-state term
(README's table, ``signoff/pending``). Status: fixed in the bench; the row is open.

5. The WE-sense low-pass stayed on the summing node in test mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A case found in the test copy's reads of every window (test100n, tt): in test mode the control
loop is off, but the 0.86 MOhm / 40 pF low-pass of R15 still hung on INN. Its capacitor settled
to test mode's own INN level with 35 us, drawing that charge out of the summing node (the
injector-off reads fell from 0.94 V to 25 mV over 13 windows), and the resistor took part of
each injector packet.

In the design: EN low (test mode) opens the resistor's far end and holds the capacitor on VREFL,
as R1N does (``cells/ctrl_amp.spice``). Result (signoff sim of each corner, int_core extracted):
test100n +0.30 / +0.53 / +0.25 % (tt / ss_cold / ff_hot) with reads from window 9 (13 before),
+0.18 / +0.44 / +0.09 % from window 7; test1n +0.06 / +0.02 / +0.07 % from window 5 (7 before),
+0.01 / -0.00 / +0.08 % from window 4; test10u -1.19 / +0.48 / -2.16 % from
window 10, open (``signoff/pending``). Status: fixed.
