fathomreadout: second review of the plan
=========================================

Four cases found by reading the plan and the specification, each checked against the first
circuit. The first review's faults R1 to R9 and their tests are in ``doc/design_review.rst``.

1. The control amplifier's input pairing
----------------------------------------

The plan's chain diagram grouped the differential-difference inputs as (VSET, VREFL) and
(RE_BUF, INN). Each pair then sees the whole cell potential E: at E = 430 mV a 1000 um2 pair is
fully steered, its gm vanishes, and tail mismatch rather than VSET sets CE, so the RE-to-WE
error can reach hundreds of millivolts while benches held near E = 0 all pass.

In the design: ``cells/ctrl_amp.spice`` pairs (VSET +, REB -) and (INN +, VREFL -); both
differential inputs sit near zero at any E (``doc/blocks.md``). ``benches/pstat.sp`` runs
E = -100, 0 and +430 mV, each at Iw = 0 and +-10 uA, and the figure is the worst of the nine,
signed, per mismatch sample. Status: fixed.

2. The PGA tap turns offset into working-electrode current
-----------------------------------------------------------

Every period the N-side Cin plate moves from VREFR to INN and takes Cin * (V(INN) - VREFR) from
the working electrode. That difference holds the integrator's offset and the VREFR buffer's;
at x16 on the 1 nA range (Cin = 16 pF) 2 mV is 32 fC per 1 ms, 32 pA against the 20 pA
leakage limit, and the leak row, at x2 and with no mismatch, does not see it.

In the design: the VREFR buffer's own offset is now small (systematic 0.03 mV, sigma 0.72 mV
over 30 samples at tt, bias_tb); the integrator's input offset stays in the difference. The
leakage bench at x16 with mismatch samples and the auto-zero of VREFR against INN are not built
yet. Status: still open, listed in ``signoff/pending`` (leak16).

3. DVALID marked the moment the PGA output is about to be destroyed
--------------------------------------------------------------------

The plan had DVALID at CLK's falling edge, the same edge that starts taking the PGA's plates
off the references and closing the auto-zero switches a few nanoseconds later; a user sampling
while DVALID is high would read the auto-zero level.

In the design: DVALID is high while CLK is high for a valid sample, and the user samples at its
falling edge (``rtl/sequencer.sv``); phasegen holds phi2 for about 20 ns after that edge
(``cells/phasegen.spice``; the phasegen bench prints hold_ns, a project row holds it at 10 ns
or more). Every chain bench reads the output where DVALID falls. Status: fixed.

4. The noise bench covered one switch state only
------------------------------------------------

Running .noise only in the integrating state misses the reference buffers' noise frozen on the
bank when its reset ends and the buffers' and PGA OTA's noise in the phi2 output; with wideband
buffers this alone can exceed the 0.1 fC budgeted.

In the design: ``benches/noise1n.sp`` also runs .noise in the bank-reset and phi2 states and
refers their sampled noise to the input through Cint, added by root-sum-square
(``tools/readout_meas.py``). The sampled terms it adds are small (0.37 fC from the reset,
0.56 fC in phi2, at tt); the estimate, 15.2 pA at tt, misses the limit through the
potentiostat's noise (``signoff/pending``). Status: fixed in the bench; the row is open.
