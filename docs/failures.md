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
  stepping fail and the transient operating point never settles once the CM keepers are in;
  int_core without its keeper converges there. First cause found: the keeper's regular-threshold
  NMOS pair had no tail headroom at 0 C (gates at 0.65 V); lvt devices mended that, and the
  operating point still fails. Left: the pseudo-resistors' conduction at 0 C, or a keeper with a
  sense that has a DC path. Open, listed in signoff/pending.
- **VCM 45 to 47 mV high after start-up.** startup, tt and ff_hot: the integrator CMFB's 5 pF
  switched capacitors are charged from VCM each period, and the VCM divider (high resistance,
  20 pF of decoupling) is kicked by them while the output CM settles. Open: buffer VCM for the
  CMFBs, or more decoupling.
- **The leak bench stops in the co-simulation.** leak, ff_hot, 1 kHz: ngspice reports a time
  reversal in the Icarus shim when it backs off a step after the logic has moved on. Open: a
  smaller maximum step around the clock edges, or the Verilator route for that deck.
- **The low ranges are slow.** chain100n, chain3, tt: with a 4 pF bank against about 210 pF on
  WE, the integrator's feedback factor is about 2 % and its loop crosses over at tens of kHz
  (GBW 1.75 MHz against a 6 MHz target), so the kicks of the bank swap and of the PGA taps (16 pF
  at x16) have not settled at a window's end: 100 nA reads -5 % at x2 and -34 % at x16. Open:
  a faster integrator OTA on the low ranges.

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
