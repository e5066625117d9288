step: whole circuit, the second window after a current step on the 100 nA and 1 nA ranges
* One macro (transistors, the sequencer in d_cosim) with the Randles bench cell, at x2, first
* on the 100 nA range (100 kHz), then on the 1 nA range (1 kHz) in the same run. On each range:
* a window in steady state before the step (W0), the first and second full windows after it
* (W1, W2), and a late window (WL) with the one before it (WLP).
* The step is the settled reading, WL - W0: it isolates the chain's memory, which is what the
* row is about (R10, R17). The post (tools/readout_meas.py step) gives
*   err2 = (W2 - W0) / (WL - W0) - 1, the row (|err2| <= 1 %); it equals (W2 - WL) / (WL - W0),
*     so a bias b of W0 (a before-window not fully settled) only scales it by 1 / (1 - b);
*   err1 = (W1 - W0) / (WL - W0) - 1, the first window's shortfall (the input time constant,
*     Cdl * Zin / T of the step), printed, not gated;
*   the same against equation (1) at the corner's capacitors (Cint 4 Cu, Cin 2 Cu, Cf Cu, Tint
*     1/fs, Cu from the replica current), printed: these carry W0's bias and the step's timing;
*   the late window's drift, (WL - WLP) / (WL - W0), which shows that WL is settled;
*   INN's (WE's) step at the make of the edge where the current steps (the outgoing window at
*     the old current) and of the next edge (at the new current), mV, largest excursion in the
*     50 ns after CLK rises from WE 10 ns before it (as chain100n).
* Timing (gen_clk.py: benches/inc/step_clk.inc). RST_N: the system's reset pulses high at 12 ns
* and falls at 22 ns (the asynchronous reset takes effect on that edge) and is held, with the
* clock stopped, until 17.5 us: the parked macro holds WE with its integrator as a follower while
* the control loop and the cell settle from the operating point. The cell current ramps to
* -40 nA between 1 and 2 us, once the reset holds WE.
*   100 nA, 100 kHz: rising edges e_k = 20 us + k * 10 us, k = 0 to 11. The sequencer discards
*   the windows up to e2; a window [e_k, e_(k+1)] is read where DVALID falls at e_(k+1) + 5 us.
*   W0 = [e3, e4]; Iw -40 -> +40 nA from e4 + 10 ns to e4 + 30 ns; W1 = [e4, e5], W2 = [e5, e6],
*   WLP = [e7, e8], WL = [e8, e9] (in a longer variant of this deck that read every window, with
*   the 100 nA step at e7 and a maximum step of 1 us, at tt, schematic, the fourth to eighth
*   windows after the step agreed within 0.04 % of the step).
*   1 nA, 1 kHz: Iw -> 0 from e9 + 10 ns, RANGE 2 from 112.5 us, seen at e10 = 120 us;
*   the sequencer discards [e10, e11] and [e11, e12] (10 us windows); from e12 = 140 us the
*   clock runs at 1 kHz: e13 = 1.14 ms, ..., e17 = 5.14 ms. The macro takes its cell's baseline
*   as a user does (nullg, NULLON, benches/inc/levels.inc; on this range a millivolt of RE-to-WE
*   error across Rct is a whole full scale): found at Iw = 0 in [e12, e13], from 150 us to
*   600 us, and held from there; Iw 0 -> -0.4 nA from 600 us to 600.02 us. W0 = [e13, e14];
*   Iw -0.4 -> +0.4 nA from e14 + 10 ns to e14 + 30 ns; W1 = [e14, e15], W2 = [e15, e16],
*   WL = [e16, e17], WLP = W2 (WL - W2 shows that the third window is settled).
* The step's ramp centre lies 20 ns into W1: W1 and the equation-(1) figures lose 20 ns / T of
* the step by timing alone (0.2 % on 100 nA, 0.002 % on 1 nA).
* Maximum step 10 us (T/100 on 1 nA, as test1n; the solver's own step control takes the edges):
* a run at tt with 1 us gave every read within 0.03 % of the step of this one's, and took 1.2
* times as long.
* KLU: the sparse solver for a deck of thousands of devices; only the solver changes.
.options klu
.param ecell = 0
.param nullg = 20u
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
.include benches/inc/step_clk.inc
VDD VDD 0 {vdd}
VNULLON NULLON 0 PWL(0 0 150u 0 151u 1 599u 1 600u 0)
RCK CK_s CLK 50
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 17.5u 0 17.502u {vdd})
* RANGE: 1 (100 nA) until 112.5 us, then 2 (1 nA)
VR1 RANGE1 0 PWL(0 0 112.5u 0 112.502u {vdd})
VR0 RANGE0 0 PWL(0 {vdd} 112.5u {vdd} 112.502u 0)
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WE IF randles
IW WE IF PWL(0 0 1u 0 2u -40n 60.01u -40n 60.03u 40n 110.01u 40n 110.03u 0 600u 0 600.02u -0.4n
+ 2.14001m -0.4n 2.14003m 0.4n)
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(VDD) v(VOUTP) v(VOUTN) v(DVALID) v(WE) i(VCU)
.control
tran 5n 5.642m 0 10u
* the run's step and time counts, for the CI budget
rusage all
let vsup = vecmax(v(VDD))
let h = vsup/2
let vout = v(VOUTP) - v(VOUTN)
let icu = 1
meas tran icu avg i(VCU) from=300n to=1000n
let bad = 0
if (icu >= 0)
  let bad = bad + 1
end
* each read: the first DVALID fall after td, which must lie within 1 us of the clock's fall
* (the window's sample); a missing or misplaced fall fails the run
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=64u
meas tran a0 find vout when v(DVALID)=$&h fall=1 td=64u
if (abs(tr - 65u) > 1u)
  let bad = bad + 1
end
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=74u
meas tran a1 find vout when v(DVALID)=$&h fall=1 td=74u
if (abs(tr - 75u) > 1u)
  let bad = bad + 1
end
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=84u
meas tran a2 find vout when v(DVALID)=$&h fall=1 td=84u
if (abs(tr - 85u) > 1u)
  let bad = bad + 1
end
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=104u
meas tran alp find vout when v(DVALID)=$&h fall=1 td=104u
if (abs(tr - 105u) > 1u)
  let bad = bad + 1
end
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=114u
meas tran al find vout when v(DVALID)=$&h fall=1 td=114u
if (abs(tr - 115u) > 1u)
  let bad = bad + 1
end
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=2.639m
meas tran b0 find vout when v(DVALID)=$&h fall=1 td=2.639m
if (abs(tr - 2.64m) > 1u)
  let bad = bad + 1
end
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=3.639m
meas tran b1 find vout when v(DVALID)=$&h fall=1 td=3.639m
if (abs(tr - 3.64m) > 1u)
  let bad = bad + 1
end
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=4.639m
meas tran b2 find vout when v(DVALID)=$&h fall=1 td=4.639m
if (abs(tr - 4.64m) > 1u)
  let bad = bad + 1
end
let tr = -1
meas tran tr when v(DVALID)=$&h fall=1 td=5.639m
meas tran bl find vout when v(DVALID)=$&h fall=1 td=5.639m
if (abs(tr - 5.64m) > 1u)
  let bad = bad + 1
end
* INN at the makes: e4 = 60 us and e5 = 70 us (100 nA), e14 = 2.14 ms and e15 = 3.14 ms (1 nA)
meas tran wa4 find v(WE) at=59.99u
meas tran wx4 max v(WE) from=60u to=60.05u
meas tran wn4 min v(WE) from=60u to=60.05u
meas tran wa5 find v(WE) at=69.99u
meas tran wx5 max v(WE) from=70u to=70.05u
meas tran wn5 min v(WE) from=70u to=70.05u
meas tran wa14 find v(WE) at=2.13999m
meas tran wx14 max v(WE) from=2.14m to=2.14005m
meas tran wn14 min v(WE) from=2.14m to=2.14005m
meas tran wa15 find v(WE) at=3.13999m
meas tran wx15 max v(WE) from=3.14m to=3.14005m
meas tran wn15 min v(WE) from=3.14m to=3.14005m
if (bad = 0)
  let cu = -icu/1e6
  let c4 = 4*cu
  let c2 = 2*cu
  let m4 = 1000*max(abs(wx4 - wa4), abs(wn4 - wa4))
  let m5 = 1000*max(abs(wx5 - wa5), abs(wn5 - wa5))
  let m14 = 1000*max(abs(wx14 - wa14), abs(wn14 - wa14))
  let m15 = 1000*max(abs(wx15 - wa15), abs(wn15 - wa15))
  echo "fs_100n = 100000"
  echo "cint_100n = $&c4"
  echo "cin_100n = $&c2"
  echo "cf_100n = $&cu"
  echo "i_before_100n = -4e-08"
  echo "i_after_100n = 4e-08"
  echo "v_before_100n = $&a0"
  echo "v_first_100n = $&a1"
  echo "v_second_100n = $&a2"
  echo "v_late_prev_100n = $&alp"
  echo "v_late_100n = $&al"
  echo "inn_make_step_100n_mv = $&m4"
  echo "inn_make_next_100n_mv = $&m5"
  echo "fs_1n = 1000"
  echo "cint_1n = $&c4"
  echo "cin_1n = $&c2"
  echo "cf_1n = $&cu"
  echo "i_before_1n = -4e-10"
  echo "i_after_1n = 4e-10"
  echo "v_before_1n = $&b0"
  echo "v_first_1n = $&b1"
  echo "v_second_1n = $&b2"
  echo "v_late_prev_1n = $&b2"
  echo "v_late_1n = $&bl"
  echo "inn_make_step_1n_mv = $&m14"
  echo "inn_make_next_1n_mv = $&m15"
else
  echo "step: $&bad samples were not found"
end
.endc
.end
