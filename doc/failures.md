# fathomreadout: design failures met, with cause and fix

Each entry: what failed, where it was seen (bench and corner, schematic), the cause, the fix.

## Logic and phase generation

- **Phase generator: no break-before-make at the bank swap.** phasegen bench, tt, first cut:
  the incoming bank's switch rose 1.1 ns after the sample, before the break window opened.
  Cause: the sequencer's bank levels arrive about 0.6 ns after CLK's edge, while the break
  window (c3 to c4 of the unit chain) opened only about 2.4 ns after it, so the level change,
  not the window, swapped the banks, both at once. Fix: the levels are delayed four units
  (to about c4) and the window spans c3 to c6, so a level change anywhere within about two
  units of c0 lands inside the window; the bench also checks that ONA and ONB are never high
  together.
- **Phase generator: hold time 78 ns instead of 20 ns.** phasegen bench, tt: the slow delay
  stages (L = 2 um into 130 fF) took about 19 ns each. Fix: 33 fF loads and three stages for
  cs20 (21 ns measured), eight for ct60.
- **Sequencer bench: outputs unknown throughout.** tb_sequencer, Icarus: RST_N started at 0
  with no edge, so the asynchronous reset (`negedge rst_n`) never fired. Cause in the bench,
  not the RTL; fix: the bench drives RST_N from unknown to low at 1 ns. The reset test
  (tb_reset) drives every input unknown through reset for the same reason.
- **Two co-simulated sequencers in one ngspice run.** Icarus refuses a second instance ("This
  VVP simulation has already run and can not be reused"); a Verilator build (vlnggen) of the
  same RTL crashed ngspice with two instances. Fix: one sequencer per deck; the test-mode
  benches run a second analog copy from the same sequencer's period levels, with its TEST and
  INJ levels held low by the bench (the benches say so).

- **The sequencer saw every clock edge twice in the whole chain.** chain10u, tt: DVALID
  rose one period after reset instead of three, and the bank level never changed. Cause: the
  adc bridges into d_cosim had thresholds at 30 % and 70 % of 1.8 V; while CLK crossed
  between them the bridge gave an unknown state, and Verilog takes 0-x and x-1 each as a
  rising edge, so every flop clocked twice. A short plain-ngspice check with coarse time
  steps had not shown it. Fix: one threshold at 0.9 V.
- **The sequencer never left its unknown state in the whole chain.** chain10u, tt: all its
  outputs stayed low. Cause: RST_N was low from time zero and the clock started only after
  release, so neither the asynchronous reset nor a clock edge in reset ever applied it. Fix:
  every deck gives RST_N a falling edge at 22 ns, as a system reset does.

## Whole chain

- **Integrator output CM railed in the chain: too little CMFB control range.** chain10u, tt:
  OUTN sat at 0.15 V. Cause: a change that cut the CMFB-controlled sinks to two small devices
  (+-4 uA, to speed the refresh) left less than the Iw/2 = 5 uA that the sinks must move when
  the output sources or sinks Iw = 10 uA. Fix: 13 of 25 sink units stay on the CMFB node
  (+-26 uA); the refresh is made fast by larger capacitors instead.
- **Switched-capacitor CMFBs settled in about 60 periods.** int_core: Cc 0.5 pF and Cs 0.25 pF a
  side against about 20 pF of controlled sink gates corrected 1.5 % of a level error a period
  (60 ms at 1 kHz). Fix: Cc 2.5 pF and Cs 5 pF a side, about 29 % a period; the PGA's Cs went
  from 0.1 to 0.5 pF (about 50 %).
- **No output CM at DC.** chain10u, tt: with the clock stopped in reset, and at the operating
  point, both OTAs' outputs railed: a switched-capacitor CMFB has no loop at DC. A bleeder from
  the CMFB node to VBN did not help (it fixes the node, not the CM). Fix: a CM keeper in each
  OTA, a weak continuous-time loop (about 80 nA) sensing the output CM through pseudo-resistors
  into the CMFB node; it is a slow integral term under the switched-capacitor loop.
- **The keeper's sense node leaked to VDD.** Its pseudo-resistors of regular PMOS with the well
  on VDD barely conduct (threshold near 1 V) and their junctions pulled the node up. Fix:
  pfet_01v8_lvt pseudo-resistors with the well on their middle node.
- **WE moved when the macro left its reset.** chain10u, tt: the park held WE on VREFR, but the
  running integrator holds it at INP + offset + Iw/gm (about 28 mV away at 10 uA); the control
  loop (crossover near 47 kHz) then moved the cell, and Cdl's charge (a few pC against 12.5 pC a
  window) spilled into several windows: gain errors of tens of percent. Fix: the park keeps a
  bank in feedback with its plates shorted (int_banks, a T-switch), so the integrator is a
  follower at the same potential.
- **RE far from its set point for tens of microseconds after the start.** chain10u, tt: at the
  operating point the co-simulated logic gives all its levels low, so no bank was online and WE
  was not held; the control amplifier then slewed RE (about 35 mV/us) through the whole run and
  Cdl's charging current, several uA, went into the integrator. Fix: phasegen takes "no bank
  selected" as the park of bank A (the integrator a follower holding WE); the macro then never
  leaves WE unheld whatever its logic gives (R6), and the operating point is the park's.
- **100 nA range gain off by 10 to 30 %.** chain100n and chain3, tt. Cause: on the low ranges
  the deselected 46 pF section kept its top plate on the bank's top, so while the bank was online
  it hung from WE to VCMR, and its top was reset to VREFR every period; each window it took
  C46*(V(INN)-VREFR) from the measured C4, and V(INN) at the window's end follows Iw while the
  slow low-range loop (feedback factor about 1.5 %) settles. Fix: on the low ranges C46's top
  leaves the bank too (a switch on R10U, parked on VREFR when open).
- **The 1 nA range saturated with the bench cell.** chain3, tt: both copies read about -1 V.
  Cause: with Rct = 1 MOhm each millivolt of RE-to-WE error is a nanoampere, a whole full scale;
  the control amplifier's systematic error is about 2 mV. Fix in the benches that read the 1 nA
  range with the cell: a slow bench baseline null of VSET (as a user nulls the baseline); the
  gain reads take two currents, and pstat measures the error untrimmed. The design's own answer
  (an offset trim or auto-zero of the control loop, or a lower systematic error) is open.
- **Current steps in the benches.** chain10u, test10u, tt: after a step of Iw the same Cdl charge
  (Iw*Rs plus the control loop's lag) spread over several windows. Fix: the benches give each
  analog copy a constant current and read them side by side from one sequencer (chain10u,
  chain3, test benches); chain100n's reads come five loop time constants after its steps.
- **Benches slow in quiet stretches.** ngspice's `tran` step also caps the internal step, so a
  30 us reset took as many points as the clocked periods. Fix: an explicit maximum step.

- **No operating point at ss_cold.** chain10u, intota, test benches, ss_cold: gmin and source
  stepping failed once the CM keepers were in. Cause, found in the second circuit: the keeper's
  tail, nfet_01v8 w=0.42 l=20, has no DC solution at ss and 0 C whenever its Vds is under about
  0.15 V, even alone with fixed voltages on it (not the pseudo-resistors). Fix: a new keeper
  (R12, R16: source followers into a poly resistor pair, the average compared once with VCM)
  with its tail at w=0.5 l=20; intota, stabint, stabpga and startup find their operating point at
  ss_cold.
- **VCM 45 to 47 mV high after start-up.** startup, tt and ff_hot: the integrator CMFB's 5 pF
  switched capacitors were charged from VCM each period and kicked the VCM divider. Fix (R13):
  both SC-CMFBs refresh from VCMR, the buffered copy; startup reads VCM within 0.3 uV of its
  divider value at every corner.
- **The leak bench stops in the co-simulation.** leak, ff_hot, 1 kHz: ngspice reports a time
  reversal in the Icarus shim when it backs off a step after the logic has moved on. Open: a
  smaller maximum step around the clock edges, or the Verilator route for that deck.
- **The low ranges are slow.** chain100n, chain3, tt: with a 4 pF bank against about 210 pF on
  WE, the integrator's feedback factor is about 2 % and its loop crosses over at tens of kHz
  (GBW 1.75 MHz against a 6 MHz target), so a disturbance of WE decays over microseconds. In
  the second circuit most of the memory this caused came from the causes below (the swap race,
  the floating PGA plates, the reads right after steps); the OTA itself is unchanged (open).
- **CI refused an accepted verdict.** .ci/run, second clean-clone run: `signoff run` ended
  SIGNOFF OPEN, but the script compared the whole last line with "SIGNOFF OPEN", and the line
  goes on with the counts. Fix: match the verdict's first words.

## Analog blocks (first cut)

- **PMOS bias devices without headroom.** bias, ctrl_amp, re_buf benches, tt: pfet_01v8
  needed 1.1 to 1.2 V of Vsg at microamps, leaving no headroom at 1.62 V. Fix: every PMOS of
  those blocks is pfet_01v8_lvt.
- **Class-AB reference buffer rang.** bias_tb, tt: first cut had 19 deg of margin at 4.8 MHz
  and 8 % error 600 ns after the reset-charge step. Cause: 0.6 pF compensation and narrow
  output devices against 1 kOhm and 66 pF of load. Fix: wider weak-inversion output devices
  and 2.5 pF compensation (49 deg); the step error is still about 0.9 % against a 0.1 %
  target (open, see signoff/pending).
- **Bench variable lost across operating points.** bias_tb: each `op` opens a new plot, so a
  running worst held in a vector vanished. Fix: the value crosses plots through `set` and the
  `const` plot.

## Second circuit (review repairs R10 to R19)

- **Make-before-break in the whole chain (R19).** chain100n, tt: the sequencer's levels reached
  phasegen inside its break window, through the bridges' default 1 ns delay, so both banks were
  on for 70 to 200 ps at every edge. Fix: the sequencer sets the bank, park and injector levels
  at the falling edge before the window; phasegen latches them inside its break window (latches
  forced to the park while PARK_L is high); the bridges carry explicit delays. phasegen and
  chain100n count one break and one make per edge.
- **Preset and make overlapped at ff_hot.** phasegen, ff_hot: PRE fell one gate before the
  make, and the two switches' gates overlapped at a third of the supply (product 0.11 of
  VDD^2). Fix: two inverters in the make path (0.04 at ss_cold, 0.08 at ff_hot).
- **Banks both on before the reset at power-up.** phasegen, ss_cold and ff_hot: the new latches
  come up in any state at the operating point, until the reset reaches them 22 ns later. Not a
  fault of the circuit (both banks in feedback hold WE); the swap is counted from 100 ns.
- **The PGA's plates carried its last output into INN (R4 again).** chain100n, tt: at x16 the
  windows alternated +-1.1 V; at x2 the reads after a step went -0.46, -0.33, -0.36 V. Cause:
  REF fell before the auto-zero closed, so the bottom plates sat on the floating tap node and
  followed the virtual grounds' phi2 excursion; the Kelvin tap then moved Cin times that into
  the bank. The architecture's order (plates off, auto-zero, taps) leaves the plate floating.
  Fix: the plates stay on their references while the auto-zero settles; REF falls just before
  the taps close.
- **The N tap still took 53 fC a window.** chain100n, tt, +80 nA at x2 (a zero-volt source in
  series with the N tap): the PGA's outputs had not settled 50 ns after the auto-zero closed
  (14 mV left), and WE was still 3 mV off after the integrator CMFB's kick at the falling edge.
  Fix: REF falls about 200 ns and the taps close about 210 ns after the falling edge (tt;
  310 ns at ss_cold, 165 ns at ff_hot). x2 on 100 nA then reads +1.2 % on steady windows.
- **Reads after steps carried the WE sense's low-pass (with the withdrawn ctrl_amp redesign).** chain100n, tt: with the 5 kHz low-pass
  (R15) the WE sense follows a change of WE's offset Iw*Zin with 32 us, and the cell's interface
  moves with it for several windows. Fix: gain reads on windows late after each step, with the
  window before printed beside them; the step row is not built yet (listed).
- **x16 on 100 nA reads half.** chain100n, tt: -52 % on windows 30 to 40 us after the steps
  (x2 +1.2 %). The bank takes about a third of the window's charge; cause not found yet (open,
  listed with chain_100n).
- **Start-up read RE 56 mV off (with the withdrawn ctrl_amp redesign).** startup, tt: the control amplifier's WE-sense low-pass (0.8
  MOhm, 40 pF) starts from 0 V and takes 32 us a time constant; the bench read 6 us after the
  clock started. Fix: the bench holds the reset 230 us, five time constants (start-up time in
  the datasheet); started = 1 at every corner.
- **Keeper tail without a DC solution at ss, 0 C.** See "No operating point at ss_cold" above.
- **Phase margins read a turn too high.** stabint, stabpga, with the new keepers: 416.9 and
  446.0 deg (true 56.9 and 86.0): the unwrapped phase started a turn away. Fix: margin = 180 -
  |phase| with the phase wrapped to +-180 deg, in both decks and their check decks.
- **PGA output CM 14 to 31 mV under VCM while clocked.** The SC-CMFB is proportional, and the
  L = 1 sources deliver about 2 uA less than their ratio. Fix: fixed sinks w=41 instead of 45
  (-9 to +6 mV).
- **Integrator output CM -19 mV at full scale, 10 uA, tt.** int_tb: the SC-CMFB's proportional
  error while the controlled sinks carry Iw/2; the keeper (0.8 uS) is weak against the SC loop at
  800 kHz. Open: more controlled-sink gm, or a stronger keeper once the CM margin has room.
- **Nulling resistor from a wrong sheet value (with the withdrawn ctrl_amp redesign).** stabpstat: res_high_po l=20 taken for 3.4 kOhm
  gave about 19 kOhm (325 Ohm/sq plus the ends); the Miller zero fell to 200 kHz and the loop
  crossed at 10 MHz with negative margin. Fix: l=4.5 (ctrl_amp) and l=5 (re_buf).
- **Control amplifier out of headroom at VSET = 0.30 V (with the withdrawn ctrl_amp redesign).** stabpstat, ff_hot: the degenerated
  mirror's diode put the REB-side input device in triode, 7 to 14 mV of error. Fix: input W/L
  160, one mirror per pair at 12.5 uA a device, W/L 120 mirrors with 0.1 V of degeneration,
  the second stage sized so that Y matches D1A.
- **An lvt tail at Vgs = 0 is not off at ff, 70 C (with the withdrawn ctrl_amp redesign).** It leaked unevenly into Y through the
  floating pair 2: about 4 mV of offset on the 1 nA range. Fix: a regular-Vt series switch.
- **A fixed RC on INN adds kT/C on the 1 nA range (with the withdrawn ctrl_amp redesign).** An always-connected 40 pF low-pass would
  add about 0.4 fC to every window. Fix: on R1N the resistor's far end opens and the capacitor
  is held at VREFL.
- **Potentiostat noise over its target (with the withdrawn ctrl_amp redesign).** stabpstat .noise, tt: 28 nV/rtHz at 1 kHz and about
  190 nV/rtHz at 10 Hz referred to RE - WE, against 15 nV/rtHz with a corner under 10 Hz: the
  kit's PMOS-lvt flicker noise at 1000 um2 a device. Open.
- **pstat error proportional to Iw on 10 uA (with the withdrawn ctrl_amp redesign).** pstat, tt, nominal: -4.6 to +4.2 mV at +-10 uA,
  about 0.43 mV/uA, as if the WE sense did not cancel the parked follower's offset. Open.
- **Test-mode benches read one window each right after reset (R14).** test10u +1092 %. Fix: 8
  reads in a balanced pattern (on, off, off, on, off, on, on, off), after the settling windows.
- **The test copy's open WE pin went to ground through 100 MOhm.** test1n: 4 nA from the
  summing node, four times the range; the copy sat at 1.2 V. Fix: 10 GOhm to VREFL.
- **Test decks on the default sparse solver.** test10u took 1189 s against 671 s with KLU.
  Fix: `.options klu` in the test decks and in pstat.
- **The 1 nA test deck's external copies come up at -1.34 V.** test1n, tt: the operating point
  goes to the rail with the current cells (with the old WE pad path, or at ff_hot, it fails).
  This was with the withdrawn ctrl_amp redesign; with the first circuit's control amplifier
  back, test_gain_1n was met at tt, ss_cold and ff_hot in the CI run of c9c2f59.
- **The control amplifier for noise missed the RE-to-WE row.** pstat, tt, 30 samples, with the
  redesigned ctrl_amp and re_buf (12.5 uA a device, degenerated mirrors, 5 kHz WE-sense
  low-pass, one compensation; commit 14233da): the worst signed error per sample fell on either
  side, -7.7 to +8.4 mV, with the error proportional to Iw on 10 uA (about 0.43 mV/uA, cause not
  found), so mean +- 3 sigma was -19.3 / +17.0 mV against +-10 mV, a row met before. Fix for
  now: ctrl_amp, re_buf, stabpstat and pstat are back to the first circuit's (re_we_error met
  there); the redesign stays in the history. R11, R15 and R17 are open again (signoff/pending).

- **The whole CI run took 503 CPU-minutes (CI run of c9c2f59, 88 min on 8 cores).** The slow
  phases came from chains of starved stages (three 7 ns stages, nine 28 ns stages, two more):
  about forty sharp transitions spread over 200 ns after every clock edge in every macro copy,
  each taking the solver's step down. A one-macro chain10u profile at tt took 16949 transient
  iterations for five edges. Fix: each slow phase is one falling-edge RC delay (poly resistor
  into a MOS gate capacitor) of the unit tap it follows, so it rises with that tap and the
  order at the rising edge is the unit chain's; the same profile takes 8271 iterations.
  phasegen bench: order, t_gap, hold, swap and preset met at tt, ss_cold and ff_hot; REF falls
  199 / 258 / 157 ns after CLK's falling edge (tt / ss_cold / ff_hot), the taps close 15 to
  21 ns later.
- **The control amplifier's R1N switching kicked INN at the change to the 1 nA range.** chain3,
  tt: 1 nA read -10.9 %. At the edge where R1N rose, WE fell 45 mV within 2 ns and then sat
  20 mV high: the tails dropped tenfold and pair 2's tail node moved, and its 1000 um2 gate on
  INN carried that into the summing node; the integrator saturated for two windows and the
  slowed loop (1.5 kHz) let 10 mV build up across Cdl, which the baseline null then carried
  through the following windows. Fix: one compensation on every range (as R11 asks), no
  switching on R1N; noise1n changes by about 1 pA (14.7 and 16.5 pA at tt with the Miller
  switch alone and with no switching, against 15.2 pA before).
- **re_we_error was missed at 30 samples after the phasegen change (10.40 mV against 10).**
  The sample draws follow the netlist's device order, so the new delay cells gave the same
  ctrl_amp a new set of 30 draws; the row had 8.86 mV before. The nominal error was +1.0 to
  +2.1 mV on all nine points: the DDA's Y sat 63 mV over its mirror diode (1.2 mV of
  systematic offset) and the RE buffer's 72 mV under (0.47 mV). Fix: a poly resistor in the
  diode leg of ctrl_amp and in the Y leg of re_buf puts both halves of every pair at the same
  Vds; nominal error +0.5 mV.
- **A res_xhigh_po in the DDA's DC path left stabpstat without an operating point.** At E = 0
  the solution ran away (a node at -9e8 V) at every corner, and some pstat samples read volts.
  Fix: res_high_po, which every other DC path of the project uses.
- **x16 on 100 nA reads -66 % at tt (open).** chain100n, tt, waveforms of WE, OUTP, the taps
  and the PGA's summing nodes (signoff sim with a widened .save): before the taps close the
  online bank ramps at about the rate of Iw (3.8 mV/us against 2.5); once they close, the ramp
  runs at +24 nA on bank A's windows and -9 nA on bank B's for Iw = +10 nA. The N tap puts the
  PGA's 16 pF Cin between INN and XN, and XN drifts 0.4 to 2.8 mV over the rest of the window
  in auto-zero (the PGA OTA's output common mode recovering from phi2): 1 to 10 nA into INN.
  The rest of the error, which alternates with the bank, is not found yet. At x2 the same
  paths carry an eighth of that, and x2 reads -1.2 %.
- **x16 on 100 nA: the cause of the alternation, and the fix.** chain100n, tt, the same
  waveforms read around the tap: the alternating part was the cell's interface, not the bank.
  At the tap WE jumped +1.3 mV on one window and -1.1 mV on the next, because the PGA's
  auto-zero had not settled 200 ns after CLK's falling edge (XP - XN still 3 to 5 mV from a
  0.37 V read, the N-side Cin 16 pF carrying that into INN). The control loop senses WE at full
  speed, moved RE and the interface IF after the jump, and over the rest of the window Cdl
  (200 pF) gave -0.37 mV or +0.22 mV of IF against a steady WE: -19 nA and +11 nA into the
  bank, so each read depended on the one before. Fix: on the 100 nA and 1 nA ranges REF falls
  and the taps close about 1.7 us after the falling edge at tt, 3.0 us in the end (see the leakage
  entry below) (phasegen: a second RC delay of c9,
  selected when R10U is low); the 10 uA range (x2, 625 ns half period) keeps 200 ns. Windows
  no longer alternate; x16 reads -1.88 % (tt), -7.04 % (ss_cold), +2.09 % (ff_hot), x2 within
  1.3 % (signoff sim of chain100n with the schematic int_core). What is left at ss_cold: after
  the taps close, XN still drifts 1.4 to 2.7 mV over the window (the PGA's output common mode,
  slow there), and INN sits Iw * Zin off (about 35 kOhm at x16, the tap's 16 pF loading OUTP), so
  the N-side plate takes Cin times a current-dependent voltage from INN every period.

- **x16 on 100 nA at ss_cold and ff_hot, and leak16: the N tap's 16 pF.** chain100n with the later
  taps: -1.87 % (tt), -8.3 % (ss_cold), +3.9 % (ff_hot), output offset -89 mV at tt; leak16 at
  ff_hot 9.7 to 128 pA over 6 samples. Every tapped N-side plate moves from VREFR to INN each
  period and takes Cn * (V(INN) - VREFR) from the summing node, which the bank reads; at x16
  that voltage (the integrator's offset and Iw * Zin, about 35 kOhm at x16) came through 16 pF,
  four times the bank. Fix: the x8 and x16 sections of the N side never tap (their bottom
  plates stay on VREFR), so 4 pF taps at x8 and x16: -2.89 / -4.4 / -2.45 %, offset -27 mV at
  tt, leak16 2.0 to 34 pA (signoff sim, extracted int_core). Tapping 2 pF gave -3.14 % at tt
  and -4.06 % at ss_cold: part of the x16 error does not depend on the tap (open).
- **The second window after a step on 100 nA read +5 % (step bench, tt).** The step bench's
  waveforms: 10 to 20 ns after every falling edge WE spiked +7 mV (at -40 nA) or -9 mV (at
  +40 nA) for about 50 ns. It was the integrator's SC-CMFB: its Cs (5 pF a side) was shared with
  Cc in CMB (CLK low), at mid-window, when OUTP sat half a window's swing from VCMR, so the share
  kicked the outputs differentially; the control loop, which senses WE at full speed, moved the
  interface after each spike by an amount that depends on Iw, and Cdl carried that into the
  windows after a step. With the integrator's Cs never shared (a trial on a copy) the second
  window read +0.99 %. Fix: phasegen gives the integrator its own phases, CMBI (share) from the
  end of the preset to about 30 ns after the make, while OUTP and OUTN are at VCMR, and CMAI
  (refresh) for the rest of CLK high; the PGA keeps CMA and CMB. step, 100 nA, tt: +0.98 %
  (first window -5.2 %); chain10u at tt -1.00 % (-1.06 % before). A first version refreshed in
  CMB and left the step deck's operating point unfound (the other decks found theirs); with
  both phases off while the clock is stopped low it is found again. A one-gate gap between the
  share's end and the refresh's start overlapped (0.2 of VDD^2 in the phasegen bench): two
  unit delays now.
- **noise1n lost its operating point once phasegen had a fourth RC delay.** noise1n, tt and
  ss_cold (run of the merged tree): "a switch level is not in phi1": the taps were off because
  the tap delay's capacitor node sat at 2.70 V with the supply at 1.8 V, the false operating
  point that res_xhigh_po can give (tools notes). Fix: every phasegen delay uses res_high_po
  (lengths scaled about 6x down, larger gate capacitors for the two long delays); noise1n finds
  its state at tt again, and the phasegen rows hold at tt, ss_cold and ff_hot.
- **CI time with the drawn core and the new benches.** The merged tree's run took 328 bench
  minutes while other simulations shared the machine (test100n 28 min a corner against 15 on an
  idle one). Fix: the test decks read four windows (on, off, off, on) instead of eight, which
  R14 asks for and which cancels a linear drift; test10u reads windows 10 to 13 instead of 6 to
  13 (no saving: at ff_hot the test copy's reads in windows 6 to 9 were off by up to 18 mV);
  test100n and test1n end four windows earlier.

- **we_leakage at ff_hot rose to 20.2 pA with the taps at 1.4 us.** leak, ff_hot (signoff sim on
  the trees of 75679a5 and bbae1bd; 20.73 pA in the CI run of 3caabe9, a row met before). With
  phasegen's delays on res_high_po, REF fell 1.4 us after CLK's falling edge at ff_hot on the low
  ranges, and what the PGA's auto-zero still drifted after the taps closed went into INN every
  period. Fix: the low-range delay about 3 us at tt (2.5 us at ff_hot): 19.1 pA at rl = 300,
  18.1 pA at rl = 400 (the bbae1bd tree); the low ranges now need a clock of at most about
  100 kHz.

## Control amplifier and RE buffer for noise (second attempt)

- **The withdrawn redesign's pstat error in proportion to Iw (0.43 mV/uA).** pstat, tt, nominal:
  the regular-Vt series switch in pair 2's tail dropped 11 mV, so pair 2 had about 17 % less gm
  than pair 1 and the WE sense cancelled only part of WE's 25 mV park offset at 10 uA (shorting
  the switch left +0.01 / -0.95 mV). Fix: identical tails with nothing in series; on R1N pair
  2's drain currents are steered to VSS.
- **A residual error moving with E (about 0.1 mV/uA across E = 0 to 430 mV).** Block DC bench:
  with L = 2 tails, T1 moved with VSET while T2 stayed, and channel-length modulation made the
  tail currents differ. Fix: L = 4 tails.
- **Systematic offset up to +3.6 mV at ff_hot, +10 uA.** Block DC bench: the output NMOS levelled
  Y with the mirror diode at tt only (drains 39 mV apart at ff_hot). Fix: a copy of the
  degeneration resistor in each "+" drain, the output NMOS at the mirror's current density, the
  mirror output resistor 0.5 % shorter; ff_hot -0.76 to +1.15 mV.
- **Headroom at VSET = 0.30 V (-4.7 mV at ff_hot, +10 uA).** With 0.1 V of mirror degeneration
  the input pair had 0.10 V across it. Fix: 68 mV of degeneration.
- **The nulling resistor too long for the larger output stage.** stabpstat, ss_cold: with the
  integrator's input-impedance stand-ins the loop crossed again near 5 MHz (50 deg). Fix: l = 5
  (5.9 kOhm).
- **chain3 read -98 % on 1 nA.** The bench's baseline-null integrator (DC gain 1e9) made the
  operating point ill-posed; ngspice fell back to a transient op with bank B online and the null
  at 0.104 V, which took 1 ms to decay. Fix: .ic of 0 on the null nodes (levels.inc, chain3, the
  test decks and their generator).
- **pstat on three ranges took 89 s a sample (12 points, each gmin-stepped).** Fix: 10 points,
  the low ranges at +-full scale only.
- **noise_1n still 2.5 pA (open).** noise1n's shares at tt: integrator core 1.87 fC (the 1/f of
  its undegenerated NMOS sinks, 1.53 fC, and input pair, 0.74 fC, which reach the cell through
  Rct once the WE sense is off on 1 nA), ctrl_amp and re_buf 1.03 fC each (the kit's PMOS-lvt
  1/f at 1000 um2). A full-speed WE sense kept on 1 nA gave 2.71 fC. Second recorded attempt.

- **Test mode's reads drifted for 20 windows on 100 nA, and test10u read -1.3 % at tt.** The
  control amplifier's WE-sense low-pass (RF 0.86 MOhm into CF 40 pF) stayed on INN in test mode,
  where the loop is off: CF settled to test mode's own INN level with 35 us, drawing its charge
  out of the summing node (test100n's off reads fell from 0.94 V to 25 mV over 13 windows), and
  RF took part of each injector packet. Fix: EN low opens RF's far end and holds CF on VREFL, as
  R1N does (ctrl_amp); the external copies start with CF on VREFL (.ic in the test decks). At tt
  (signoff sim, schematic blocks with int_core extracted) with the reads 4 windows earlier on
  10 uA and 100 nA and 2 on 1 nA: test10u +0.15 %, test100n +0.30 % (ss_cold +0.53 %, ff_hot
  +0.25 %), test1n +0.06 % (ss_cold +0.02 %, ff_hot +0.07 %). On 10 uA the earlier reads did not
  hold at the other corners (the test copy's first injector-on window read 24 mV low at ff_hot,
  -57 %; +1.40 % at ss_cold): test10u reads from window 10 again.
- **A transient pstat (one operating point, the ten points in time) rang.** Stepping the parked
  macro's sources in one run instead of the DC sweep (a cheaper sign-off): at 10 uA, E = +430 mV,
  Iw = -10 uA the error carried a 1 MHz ripple of about 25 uV at a 0.1 us maximum step, which a
  1 us step aliased to +-1 mV, and three points settled 0.1 to 0.6 mV away from the DC sweep's
  figures (the worst point equal; the cause is not found: the DC sweep needs a whole gmin-stepped
  operating point at every point, so its states may differ from the ones reached in time). Not
  taken: pstat stays a DC sweep; the ripple stands in signoff/pending (park-ripple). Settled
  later as not the loop's: see "The park" below.
- **pstat cost 60 of CI's 245 CPU-minutes (30 samples of the whole macro, each point a
  gmin-stepped operating point).** Tried: the readout less phasegen, its park levels as
  sources (3.3 times faster, the same ten errors to nine digits at tt without mismatch). Without
  the PGA one mismatch sample of 30 found no operating point; with the PGA another; with rshunt
  of 1e15 ohm a third; with the CMFB refresh (CMAI) held on, all 30 converged but one sample
  settled at -0.94 V of error at E = +430 mV, Iw = -10 uA (another DC solution). The integrator's CMFB sampling node has no DC path in the park (every
  switch on it is off), and two solver paths left one sample's errors up to 0.8 mV apart. Not
  taken: pstat stays the whole macro, which found all 30 in CI; the undefined node stands in
  signoff/pending (park-state). Fixed by a bleed on the CMFB node: see "The park" below.

## Layout (int_core)

- **int_core's first layout failed Magic's latch-up rules (LU.2: 63, LU.3: 49 places).** Taps
  only in the guard rings left the middle of the 180 um sink rows and 150 um unit rows more than
  15 um from a tap. Fix: a tap bar under every row, joined to its ring at both ends.
- **The MIM top-plate islands sat 0.8 um from the bottom plates (capm.2b_a, capm.11).** Unrelated
  met3 must keep 1.2 um from a bottom plate and 1.34 um from capm. Fix: top plates leave on met4,
  with any met3 island 1.34 um clear of capm (the final floorplan has no island at all).
- **Extracted int_core broke two benches.** noise1n's .nodeset named int_core's inner nets
  hierarchically (xro.xint.xota.fp), which the flat extraction names xota_fp: ngspice stopped on a
  .nodeset syntax error; fix: the flat names. stabint's CMFB-loop cases instantiate int_core's
  sub-blocks, which the extraction does not have (unknown subckt int_core_ota); fix: `make layout`
  writes them (cells/int_core.spice less its top) to build/cells/int_core_parts.spice, which
  signoff/fathomreadout.toml includes.

## Over-range comparator (ovr_comp)

- **Dynamic differential-difference latch: threshold 0.44 V instead of 0.6 V.** ovrcomp bench,
  tt, schematic, first cut (PMOS-input StrongARM, inputs OUTP/OUTN of width Wa and VREFH/VREFL
  of 1.2 Wa sharing one tail node): OUTP - OUTN = +-0.44 V tripped it. Cause: the shared-source
  square law cancels the common mode only while all four inputs conduct; as the tail node rose
  from near 0 V the 0.4 V gates conducted long before the 0.9 V ones and decided the latch. A
  tail switched on 0.5 ns before the drains were released (all four inputs on first) made the
  decision depend on the simulator's time step instead: right at 0.2 ns, wrong (about 0.4 V)
  at 1 ns and above, steps that a whole-macro deck takes. Fix: the comparison is continuous
  (the same four inputs, sources on VDD, L = 16 um, an NMOS mirror load, about 2 uA a side)
  and a flip-flop samples its settled logic level at CLK's rising edge: thresholds 0.953 /
  0.347 V on OUTP at tt.
- **OVR set at CLK's falling edge.** ovrcomp bench, tt, the dynamic latch: resetting X, Y and
  the outputs together let the loser's output rise for a moment through its cross PMOS while
  the winner's output fell, which set the SR latch. Fix then: the set and reset gated with the
  buffered clock (gone with the flip-flop).
- **Negative decision delay at ff_hot.** ovrcomp bench: measured from CLK crossing VDD/2,
  OVR crossed VDD/2 0.1 ns earlier, since the clock buffer's first inverter switches below
  VDD/2 on a 2 ns edge. Fix (in the bench): the delay is taken from CLK crossing VDD/10.


## The 10 uA gain read before the cell settles (open)

- **chain10u reads the cell while the WE-sense low-pass still settles.** chain10u's waveforms,
  read window by window at tt, ss_cold and ff_hot (signoff sims outside CI, int_core extracted,
  the other blocks schematic): its read window comes about 5 us after the park, while the
  control amplifier's WE-sense low-pass (time constant about 36 us at tt, 44 us at ss_cold)
  still moves the interface, so Cdl's current adds about +1.3 % (tt), +0.9 % (ss_cold) and
  +1.1 % (ff_hot) to the figure and moves it by about 2 % from window to window. A sum of the
  chain's terms taken from block simulations (PGA gain in half a period -1.35 %, the N tap's
  Cin * (V(INN) - VREFR) -0.49 %, t_gap -0.25 %, the P tap's lag -0.13 %, Cdl/(A0 Cint)
  -0.04 %, tt) puts the settled 10 uA gain error near -2.3 % at tt and -4.6 % at ss_cold, the
  latter past gain_10u's +-3 %. Fix: open (signoff/pending, chain10u-settling): the bench is to
  read a settled window (or start the low-pass at its settled level), and the PGA's half-period
  gain and the N tap's share are to be recovered in the circuit.

## The park (R25, R32)

- **The park's CMFB node had no DC path.** With the clock stopped every switch on int_core's CMFB
  node is off, and only the keeper's current output and the sink gates meet it, so a DC point left
  it where the solver's path put it (see the pstat entries above). Fix: a bleed from CMFB to VBN,
  res_high_po_0p35 of 1212.6 um (1.21 MOhm at tt, 1.09 at ff_hot; drawn right of the CMFB capacitors, 12 segments);
  the keeper (75 nA) overdrives it: the park needs CMFB - VBN of about +-17 mV at Iw = -+10 uA (pstat
  points, tt, nominal), 14 nA. int_core's signoff run (DRC, LVS, extraction) passes; intota 80.42 dB,
  stabint 62.84 / 52.87 deg, startup started = 1 (signoff sims, tt, extracted int_core). pstat, tt, 30
  samples (`signoff sim signoff/fathomreadout.toml pstat --corner tt --samples 30 -j 1`, 39.1
  CPU-minutes): all 30 figures, -2.63 to +1.99 mV a sample, re_we_error -4.63 / +3.80 mV (mean -/+ 3
  sigma). The resistor's instance takes a mismatch draw, so every later device draws anew: these are
  not the 30 samples of the CI run of 2901ec4 (-3.98 / +3.28 mV).
- **The worst sample's DC state against a power-up transient.** Sample 22 (-2.63 mV, 1 nA range,
  E = +165 mV, Iw = -1 nA): a copy of its signoff deck (build/pstat30/spec/pstat/tt_sample_22/run.sp,
  outside CI) with every bench source ramped from 0 over 10 us (the DC value kept for the DC sweep),
  `tran 10n 600u 0 0.5u uic` after the range's DC sweep, `ngspice -b`, 23 s of CPU. At 600 us (the last
  100 us moved it 1.2 uV) WE 0.400690 V, RE 0.563054 V, OUTP 0.400484 V, OUTN 0.907709 V, CMFB 0.705065
  V against the DC point's 0.400687, 0.563054, 0.400485, 0.907711 and 0.705066 V: within 3 uV, and V(RE)
  - V(WE) within 2 uV. The same sample at 10 uA, E = +430 mV, Iw = -10 uA (49 s): within 2 uV on each
  node and 5.5 uV on V(RE) - V(WE). The deck's own DC point and pstat's sweep path (the 10 uA and
  100 nA sweeps first) gave the same voltage on all 3,455 nodes; the deck reads the error against
  VREFL after its 100 ohm (0.110 mV lower than pstat's, which reads the source).
- **The park's 1 MHz ripple is not the loop's.** The parked macro (tt, nominal, extracted int_core) at
  10 uA, E = +430 mV, Iw = -10 uA, scratch copies of pstat's deck: from the DC point, and after a step
  of Iw from 0 at 5 us, with and without the bleed, at a maximum step of 5 ns and 100 ns (trap; gear at
  100 ns):
  no 1 MHz content (under 0.01 uV in WE, 30 to 40 us), and a 100 nA, 0.5 us kick into WE decays with
  one overshoot of 0.7 % (WE -116 uV, then +0.85 uV 3.5 us later), no ringing. At a 1 us maximum step
  the solver leaves about 0.5 uV at 0.67 MHz in the error. So the recorded 25 uV ripple was that
  deck's and its steps' (not kept), not a marginal loop; no bench covers the park in time yet.


## pstat restructured and the WE sense on 10 uA only (R23, R27)

- **A readout subcircuit of the analog blocks, nested in readout, would have renamed every inner
  net.** noise1n's .nodeset, the test decks' .ic (xro.xctrl..., xe1.xctrl...) and
  tools/readout_meas.py's noise shares name the blocks as xro.xctrl, xro.xint; a readout that
  instantiates a readout_analog subcircuit makes them xro.x....xctrl. Fix: the analog wiring is
  one file (cells/readout_analog.inc) read into both subcircuits of cells/readout.spice, readout
  and readout_analog, so the names stay; phasegen is instantiated last, so that the analog
  blocks draw the same mismatch sample in both (the draws follow the device order) and a change
  of phasegen's device count moves no analog draw. This moved every analog draw once (pstat and
  leak16 samples are new draws from this tree on).
- **A continued DC sweep still solved a whole operating point at every point.** pstat, signoff
  sim, tt: a path in steps of 1/8 between the twelve points fell back to gmin stepping at all
  89 points, with itl2 = 500. signoff runs ngspice with ngbehavior=hsa, and in HSPICE
  compatibility ngspice's dc runs its whole operating point at every sweep point; the same deck
  outside signoff (no hsa, itl2 = 500) took 5 gmin-stepped points for the 89 (three where a
  sweep starts, one at each range change). Not fixed: pstat sweeps its twelve points one a step
  (open, R27).
- **The error at a DC point moved by up to 0.1 mV with the solver's path.** The same sample and
  points swept in steps of 1, 1/2, 1/4 and 1/8 (ngspice outside signoff, no hsa, tt, sample 1,
  default reltol 1e-3): +0.050 to +0.185 mV at E = +430 mV, Iw = +10 uA; at reltol 1e-6 every
  step size gave the same errors within 0.01 uV. Under signoff (hsa) each point is its own
  gmin-stepped operating point, and reltol 1e-5 gave the same errors as the default within
  0.1 uV (2 samples, tt) at 3.5 times the CPU time: pstat keeps the default.

## The 10 uA test copy after the park (R26, open)

- **The test copy is unbiased through the park, and its int_core VBN then slews for 8 windows.**
  test10u's deck at ff_hot read over windows 1 to 20 (a scratch copy outside CI with a wider .save
  and the injector on, off, off, on from window 2; int_core extracted with the bleed, the other
  blocks schematic; 16.5 CPU-minutes): the test copy's TEST level comes from the sequencer, which
  holds it low in reset, and its IBIAS pin is open, so its master current is zero until the reset
  ends (NB 0 V, int_core's VBN at 0.23 V at 18 us). Then NB settles within 0.5 us, but int_core's
  VBN (IB_INT, about 55 pF of sink gates on 2 uA, about 36 mV/us) reads 0.455, 0.503, 0.561,
  0.605, 0.644, 0.677 V at the ends of windows 1 to 6 and 0.696 V at window 13 (a tail of about
  3 windows, 4 us); its CMFB node lags it by 250 mV (window 3), 104 mV (window 6), 9.8 mV (window
  10), 1.9 mV (window 13), and the output CM sits near 1.02 V in windows 6 and 7. VREFR, VCMR
  and IB_PGA settle within window 1. The external copies are biased from the bench all along.
- **A start-up boost on IB_INT (trial, not kept).** In bias: two of int_core's 8/16 sink units on
  IB_INT against one 2 uA PMOS unit detect a VBN below its level and switch six more PMOS units
  (12 uA) into IB_INT. Block trial (bias and extracted int_core, ff_hot, clock stopped): VBN
  within 4 mV of its level 5 us after TEST rose (52 mV short then without the boost, within 1 mV
  after 9 us). The scratch run with the boost (ff_hot, 17.5 CPU-minutes): VBN 0.676 V at the end of
  window 1 (0.455 V without), CMFB - VBN -27 mV at window 3 and -2.7 mV at window 9, but the output
  CM still near 1.18 V in windows 2 and 3 (the CMFB's own recovery). test10u (signoff sims, int_core
  extracted with the bleed): -1.39 % at tt, 12.4 CPU-minutes, and -1.62 % at ff_hot, 12.1
  CPU-minutes, against -1.19 and -2.16 % in the CI run of 2901ec4 (no bleed, no boost). Not kept:
  the row is still missed at both corners, and what is left is not the park: over windows 13 to
  19 of the first scratch run each window read about 0.3 to 0.5 mV (1.5 to 2.5 % of the 19.5 mV
  packet) more after an injector-on window than after an off one (on after on 19.79 and 19.98 mV
  against 19.25 and 19.53 after off; off after on +0.32 and +0.43 mV, after off -0.08 mV), and the
  on, off, off, on reads take half of such a carry-over into the figure. Open: the carry-over's
  cause; the bias in reset in test mode (a TEST level that the sequencer keeps through reset, or a
  start-up boost, together with a pstat rerun, since devices added in bias give every later
  device new mismatch draws).


## The WE sense on 100 nA (R23)

- **With the WE sense off on 100 nA, test_gain_100n read +1.3 % (a row met before).** test100n,
  tt, a variant of the deck that read twelve windows from window 2 (signoff sim, int_core
  extracted, ctrl_amp with the pair steered out on R10U low): the external copies' gain settled
  by window 4, at 4.94e6 V/A against about 4.99e6 with the sense on (the landed tree's same
  variant), and the test-mode error read +1.70, +1.28 and +1.30 % over its three sets of four
  windows. Cause: with the sense off the loop holds RE against VSET alone, so the interface sits
  Iw * Zin off WE's mean (Zin about 8.5 kOhm at x2, 35 kOhm at x16), and the cell's Rct (1 MOhm)
  carries Iw * Zin / Rct of the current past the integrator: 0.85 % of the gain at x2, several %
  at x16. The review's case (R23) weighed Iw * Zin against the RE-to-WE row only. Fix: the pair
  stays in on 100 nA (off on 1 nA only, as before), with the 4.6 kHz low-pass there; on 10 uA a
  switch shorts most of RF, so the low-pass is 46 kHz on that range alone (cells/ctrl_amp.spice).
  stabpstat: 77.18 / 83.19 / 68.47 deg at tt / ss_cold / ff_hot in the three modes (signoff sim).
  R23's tail after a step on 100 nA stays as it was (open in doc/design_review.rst).
- **A shorter start-up reset failed.** startup with RST_N released at 30 us instead of 230 us
  (the 10 uA low-pass now 3.4 us): RE read 194 to 284 mV off VSET at 36.7 us at every corner
  (signoff sim): something other than the low-pass still settles after the supply ramp (not
  found). The bench keeps 230 us.

## The VREFR servo (R22, R28): a first cut, not taken

- **A first cut of the servo made leak16 worse and left chain_100n at x16 past 3 %.** The cut (a
  branch outside the tree): an auto-zeroed switched-capacitor integrator in bias moved VREFR's
  input by alpha of V(INN) - VREFR at each window's end (1, 3 and 4 pF sampling capacitors, an
  8 pF transfer and a 2 pF hold; alpha 1/8 on 1 nA, 1/2 on 100 nA, 1 in the first window after a
  change or the park), the hold tracking INN in the park; phasegen derived the first-window level
  from the levels it holds; pga_sc tapped its whole N-side Cin at x8 and x16. Figures (signoff
  sims): chain100n at tt x16 -3.06 %, x2 +1.00 %, V(INN) - VREFR within 0.18 mV at the reads,
  x16 output offset -39 mV; leak16 at ff_hot 15.4 to 92.4 pA over 6 samples (5 over 20 pA,
  against 1.7 to 31.7 pA without the servo); leak 15.8 pA. Causes seen: leak16 reads the second
  window after the park, so the first-window step (alpha = 1) moves VREFR inside the read window
  and CDS reads Cint times that move; at x16 INN creeps after each current step by about half
  its remaining move per window and VREFR follows it, so the reads still move three windows
  after a step. Not taken; the servo stays open (signoff/pending, vrefr-servo).


## The WE sense on 1 nA (the held baseline)

- **The 1 nA range lost 3 to 7 % of the signal to the cell.** test1n with the external copies'
  baseline found at Iw = 0 and held (benches/inc/levels.inc), signoff sims, int_core extracted,
  the other blocks schematic: the external gain read -4.25 / -3.19 / -6.78 % against equation (1)
  (tt / ss_cold / ff_hot) and test_gain_1n +4.49 / +3.27 / +7.33 %, while the test copy read
  equation (1) within 0.06 %; chain3's 1 nA segment -3.92 % at tt; step_1n -1.16 % at tt, its
  late window still moving by 1.16 % of the step. Cause: with the WE-sense pair steered out on
  R1N the loop held RE against VSET alone, WE moved by V(OUTP) / A over each window (the
  integrator's INN-to-OUTP gain is 70 to 76 dB), and Rct carried that potential as current past
  the integrator, about Tint / (2 A Rct Cint). The benches had hidden it: their servo on VSET
  (1 uS into 1 nF, running through the reads) removed the part of each copy's Rct current that
  follows its Iw. Fix: ctrl_amp keeps pair 2 in the loop on every range; on 1 nA two switches put
  INN straight onto its gate and CF (cells/ctrl_amp.spice). Afterwards (same runs): external gain
  -0.13 / -0.17 / -0.13 %, test_gain_1n +0.17 / +0.15 / +0.19 %, chain3 1 nA -0.14 % at tt,
  step_1n +0.00 / -0.01 / +0.02 %, the late window -0.20 / -0.20 / -0.27 % against equation (1).
- **The existing low-pass on 1 nA cost noise.** noise1n at tt with the sense kept on through the
  100 nA range's 0.86 MOhm / 40 pF low-pass: 4.44 pA, RF alone 3.3 fC (sqrt(4kT RF) across the
  interface, which Rct integrates over every window); through the 86 kOhm RF1 alone (46 kHz):
  3.48 pA, RF1 1.5 fC. Not taken: no resistor in series with the gate on 1 nA. stabpstat with the
  straight sense and CF on INN: 77.2 / 75.4 / 68.0 deg (tt / ss_cold / ff_hot), the worst of all
  modes now the 1 nA one (77.2 / 83.2 / 68.7 deg for the low-passed modes).
- **The straight sense's switches leaked into WE.** leak at ff_hot: 24.0 pA against 19.6 pA
  before (a row met before). Five small NMOS switches with their p-well on VSS now sat on INN on
  1 nA (XMS1A/B on, XMSE on, XMSF's and XMSRE's INNF side), each junction 0.4 V reverse-biased,
  about 1 pA a device at 70 C on the fast corner (a DC run of one such device, 0.94 to 1.28 pA).
  Taking CF off INN changed nothing (24.4 pA). Fix: every switch of the WE-sense path in an
  isolated p-well (deep n-well) tied to VREFL, so its junctions see only INN's few mV off VREFL:
  18.0 pA, also below before, since XMRS and XMSF leaked into INN through RF as well.
- **noise1n read low with the sense off.** In the deck's frozen state the integrator holds WE
  against Rct only where A * 2 pi f Rct Cint > 1, above a few Hz; an AC run of the deck's state
  (tt, VSET driven) showed the interface following VSET by 1.4 % at 0.1 Hz, 14 % at 1 Hz, 74 % at
  10 Hz and 87 % at 100 Hz with the sense off, and by 99.9 % at every frequency with the sense on
  INN. The clocked circuit holds WE in every window, so the sense-off figures missed most of the
  1/f charge through Rct below 10 Hz. noise1n now: 3.11 / 2.93 / 3.44 pA (tt / ss_cold /
  ff_hot) against 2.60 / 2.62 / 2.51 pA before; integrated from 10 Hz up, where both states hold
  the interface, 2.39 / 2.03 / 2.93 fC against 2.44 / 2.15 / 2.70 fC. int_core's share fell from
  1.96 to 0.68 fC at tt (the interface follows WE's noise), ctrl_amp's rose from 1.04 to 2.38 fC
  and re_buf's from 1.04 to 1.67 fC (pair 2 and its mirror in the loop, and the sub-10 Hz part
  now counted).

## WE leakage

- **The leak bench read the first valid window, about 4 pA under the windows after it.** leak,
  ff_hot, 1 kHz, x2 (variants of the deck run to DVALID fall 6; signoff sims on the tree of
  5d659e2, int_core extracted, the other blocks schematic): the first valid window read 17.96 pA,
  the row's figure and a row met, and the five after it 21.85 to 22.06 pA (16.96 and 21.79 to
  21.91 pA at reltol 1e-4), over 20 pA; at 500 Hz 19.80 and then 19.90 to 20.06 pA. From the two
  clocks, windows 2 to 6: 18.0 pA of DC current into WE and 4.0 fC a window from the switches. Fix
  (bench): leak and leak16 read the two windows after the first valid one, one on each bank, and
  give the larger.
- **The bank's top-plate switches leaked into WE.** The online bank's top plate is INN, and the
  NMOS on it had their p-well on VSS, 0.4 V across each drain junction: xmst (40 um) 4.68 pA, xmrt
  (10 um) 1.49 pA, xmk1 and xmtn (2 um) 0.64 pA each (a DC run of each device at ff, 70 C). Fix:
  those switches and xmsp in an isolated p-well (deep n-well) tied to VREFR, within mV of INN on
  the low ranges: windows 2 to 6 read 12.91 to 13.23 pA at 1 kHz and 11.14 to 11.24 pA at 500 Hz
  (12.97 to 13.09 pA at 1 kHz with reltol 1e-4), 9.3 pA DC and 3.9 fC a window. Most of what is
  left is int_core's (drawn, p-well on VSS): the INN sides of the two bank switches and their
  dummies, 6.8 pA by the same DC runs, and the online bank switch's top side, 1.5 pA. leak16 (x16,
  6 mismatch samples, ff_hot, windows 2 and 3): 4.9 to 20.7 pA, 1 sample over 20 pA (signoff sim,
  CI run of 7c53138). The cost: chain3 at tt reads 100 nA -1.85 % against -1.69 % with the p-well
  on VSS, 10 uA -1.65 against -1.63 %, 1 nA -0.14 % in both (signoff sims of the two trees,
  int_core extracted, the other blocks schematic, 2026-12-25); cause not examined.
