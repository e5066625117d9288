chain100n: whole circuit, 100 nA range at x2 and x16, gain against equation (1)
* One macro (transistors, the sequencer in d_cosim) with the Randles bench cell; RANGE = 1.
* 100 kHz clock from a 50 ohm source with 2 ns edges from 20 us (edges e_k = 20 us + k * 10 us). R4 (the taps reconnect only after the
* auto-zero) and R7 (x16 only on the low ranges) are exercised here.
* x2 (GAIN 0): Iw = +80 nA, -80 nA from 52.5 us: DVALID falls 1 (+) and 3 (-).
* GAIN 3 (x16) from 72.5 us: the sequencer discards the next three samples; Iw = +10 nA, then
* -10 nA from 112.5 us: DVALID falls 4 (+) and 6 (-). Each read is 17.5 us, five of the control
* loop's time constants, after its current step.
* The cell currents start at zero and ramp up between 1 and 2 us, once the reset holds WE
* (at the operating point no bank is online and WE is not held).
.param ecell = 0
.param nullg = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
VCK ck_s 0 PULSE(0 {vdd} 20u 2n 2n 4998n 10u)
RCK ck_s CLK 50
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge) and is held, with the clock stopped, until 17.5 us: the parked
* macro holds WE with its integrator as a follower while the control loop and the cell settle
* from the operating point (the co-simulated logic has no state before its first event).
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 17.5u 0 17.502u {vdd})
VR1 RANGE1 0 0
VR0 RANGE0 0 {vdd}
VG1 GAIN1 0 PWL(0 0 72.5u 0 72.502u {vdd})
VG0 GAIN0 0 PWL(0 0 72.5u 0 72.502u {vdd})
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WE IF randles
IW WE IF PWL(0 0 1u 0 2u 80n 52.5u 80n 52.55u -80n 72.5u -80n 72.55u 10n 112.5u 10n 112.55u -10n)
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(VDD) v(VOUTP) v(VOUTN) v(DVALID) v(WE) v(xdut.xro.outp) i(VCU)
.control
tran 5n 135.5u 0 100n
let vsup = vecmax(v(VDD))
let h = vsup/2
let vout = v(VOUTP) - v(VOUTN)
meas tran icu avg i(VCU) from=300n to=1000n
meas tran v1 find vout when v(DVALID)=$&h fall=1
meas tran v3 find vout when v(DVALID)=$&h fall=3
meas tran v4 find vout when v(DVALID)=$&h fall=4
meas tran v6 find vout when v(DVALID)=$&h fall=6
meas tran t6 when v(DVALID)=$&h fall=6
if (icu < 0 & t6 > 125u)
  let cu = -icu/1e6
  let c4 = 4*cu
  let c2 = 2*cu
  let c16 = 16*cu
  echo "fs_x2 = 100000"
  echo "cint_x2 = $&c4"
  echo "cin_x2 = $&c2"
  echo "cf_x2 = $&cu"
  echo "i_hi_x2 = 8e-08"
  echo "i_lo_x2 = -8e-08"
  echo "v_hi_x2 = $&v1"
  echo "v_lo_x2 = $&v3"
  echo "fs_x16 = 100000"
  echo "cint_x16 = $&c4"
  echo "cin_x16 = $&c16"
  echo "cf_x16 = $&cu"
  echo "i_hi_x16 = 1e-08"
  echo "i_lo_x16 = -1e-08"
  echo "v_hi_x16 = $&v4"
  echo "v_lo_x16 = $&v6"
else
  echo "chain100n: a sample was not found"
end
.endc
.end
