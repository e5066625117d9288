leak: working-electrode leakage, WE open, 1 nA range
* One macro (transistors, the sequencer in d_cosim); the Randles cell holds CE and RE but its
* working-electrode side is left unconnected, so nothing but the macro's own leakage and
* switch charge reaches WE. RANGE = 2, x2. 1 kHz clock from a 50 ohm source with 2 ns edges
* from 50 us (e_k = 50 us + k ms).
* The input current that the chain reports is the leakage (it includes the switch charge per
* cycle, q*fs): the PGA output at the first valid sample (DVALID fall 1, window [e2, e3]),
* referred to the input by equation (1) with the corner's capacitors.
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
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
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WEC IF randles
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(VDD) v(VOUTP) v(VOUTN) v(DVALID) v(WE) v(xdut.xro.outp) i(VCU)
.control
tran 10n 3.56m 0 2u
let vsup = vecmax(v(VDD))
let h = vsup/2
let vout = v(VOUTP) - v(VOUTN)
meas tran icu avg i(VCU) from=300n to=1000n
meas tran vopen find vout when v(DVALID)=$&h fall=1
meas tran t1 when v(DVALID)=$&h fall=1
if (icu < 0 & t1 > 3.5m)
  let cu = -icu/1e6
  let c4 = 4*cu
  let c2 = 2*cu
  echo "fs_1n = 1000"
  echo "cint_1n = $&c4"
  echo "cin_1n = $&c2"
  echo "cf_1n = $&cu"
  echo "v_open = $&vopen"
else
  echo "leak: a sample was not found"
end
.endc
.end
