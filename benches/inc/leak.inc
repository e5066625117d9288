* fathomreadout: the leakage decks' common part (benches/leak.sp at x2, benches/leak16.sp at
* x16): parameters gainbits (0: GAIN 0, x2; 1: GAIN 3, x16) and cinu (Cin in units of Cf).
.options klu
.param ecell = 0
.param nullg = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
VCK ck_s 0 PULSE(0 {vdd} 50u 2n 2n 499.998u 1m)
RCK ck_s CLK 50
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge) and is held, with the clock stopped, until 17.5 us: the parked
* macro holds WE with its integrator as a follower while the control loop and the cell settle
* from the operating point (the co-simulated logic has no state before its first event).
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 17.5u 0 17.502u {vdd})
VR1 RANGE1 0 {vdd}
VR0 RANGE0 0 0
* the Cin multiple as a level, for the .control part (which reads no .param)
VCINU cinu_n 0 {cinu}
RCINU cinu_n 0 1meg
VG1 GAIN1 0 {gainbits*vdd}
VG0 GAIN0 0 {gainbits*vdd}
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WEC IF randles
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(cinu_n) v(VDD) v(VOUTP) v(VOUTN) v(DVALID) v(WE) v(xdut.xro.outp) i(VCU)
.control
* windows [e2, e3], [e3, e4] and [e4, e5]: the first valid sample (DVALID fall 1) and the next
* two, one on each bank; the row reads the two after the first
tran 10n 5.56m 0 2u
let vsup = vecmax(v(VDD))
let h = vsup/2
let vout = v(VOUTP) - v(VOUTN)
meas tran icu avg i(VCU) from=300n to=1000n
meas tran vw1 find vout when v(DVALID)=$&h fall=1
meas tran vw2 find vout when v(DVALID)=$&h fall=2
meas tran vw3 find vout when v(DVALID)=$&h fall=3
meas tran t1 when v(DVALID)=$&h fall=1
meas tran t3 when v(DVALID)=$&h fall=3
if (icu < 0 & t1 > 3.5m & t3 > 5.5m)
  let cu = -icu/1e6
  let c4 = 4*cu
  let cinx = v(cinu_n)[0]*cu
  echo "fs_1n = 1000"
  echo "cint_1n = $&c4"
  echo "cin_1n = $&cinx"
  echo "cf_1n = $&cu"
  echo "v_first = $&vw1"
  echo "v_w2 = $&vw2"
  echo "v_w3 = $&vw3"
else
  echo "leak: a sample was not found"
end
.endc
.end
