chain100n: whole circuit, 100 nA range at x2 and x16, gain against equation (1)
* One macro (transistors, the sequencer in d_cosim) with the Randles bench cell; RANGE = 1.
* 100 kHz clock from a 50 ohm source with 2 ns edges from 20 us: rising edges e_k = 20 us +
* k * 10 us; the window from e_k to e_(k+1) is presented after e_(k+1) and read where DVALID
* falls. Gain reads are taken on windows in steady state, the third and later full windows
* after each current step, and the window before each read is printed as well (the two agree
* when the chain keeps no memory, R10).
*   x2 (GAIN 0): Iw = +80 nA from 2 us, read window e6-e7 (DVALID fall 5; fall 4 beside it);
*     -80 nA from 92.5 us, read window e10-e11 (fall 9; fall 8).
*   x16 (GAIN 3 from 132.5 us; the sequencer discards three samples): +10 nA from 132.5 us,
*     read window e15-e16 (fall 11; fall 10); -10 nA from 182.5 us, read e19-e20 (fall 15; 14).
* Also printed: INN's step at the make of e7 (80 nA, mV), both OTAs' output common mode at
* the end of that full-scale window (mV from the bias block's VCM), and the bank swap over
* every edge after the park (state changes of ONA, ONB per edge: 2 is one break and one make;
* overlap: the largest ONA*ONB / VDD^2).
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge) and is held, with the clock stopped, until 17.5 us: the parked
* macro holds WE with its integrator as a follower while the control loop and the cell settle
* from the operating point. The cell current ramps up between 1 and 2 us, once the reset
* holds WE.
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
.options klu
.param ecell = 0
.param nullg = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
VCK ck_s 0 PULSE(0 {vdd} 20u 2n 2n 4998n 10u)
RCK ck_s CLK 50
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 17.5u 0 17.502u {vdd})
VR1 RANGE1 0 0
VR0 RANGE0 0 {vdd}
VG1 GAIN1 0 PWL(0 0 132.5u 0 132.502u {vdd})
VG0 GAIN0 0 PWL(0 0 132.5u 0 132.502u {vdd})
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WE IF randles
IW WE IF PWL(0 0 1u 0 2u 80n 92.5u 80n 92.55u -80n 132.5u -80n 132.55u 10n 182.5u 10n 182.55u -10n)
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(VDD) v(CLK) v(VOUTP) v(VOUTN) v(DVALID) v(WE) v(xdut.xro.outp) v(xdut.xro.outn)
+ v(xdut.xro.vcm) v(xdut.xro.ona) v(xdut.xro.onb) i(VCU)
.control
tran 5n 225.5u 0 100n
let vsup = vecmax(v(VDD))
let h = vsup/2
let vout = v(VOUTP) - v(VOUTN)
let voutcm = (v(VOUTP) + v(VOUTN))/2 - v(xdut.xro.vcm)
let intcm = (v(xdut.xro.outp) + v(xdut.xro.outn))/2 - v(xdut.xro.vcm)
meas tran icu avg i(VCU) from=300n to=1000n
meas tran v4 find vout when v(DVALID)=$&h fall=4
meas tran v5 find vout when v(DVALID)=$&h fall=5
meas tran v8 find vout when v(DVALID)=$&h fall=8
meas tran v9 find vout when v(DVALID)=$&h fall=9
meas tran v10 find vout when v(DVALID)=$&h fall=10
meas tran v11 find vout when v(DVALID)=$&h fall=11
meas tran v14 find vout when v(DVALID)=$&h fall=14
meas tran v15 find vout when v(DVALID)=$&h fall=15
meas tran t15 when v(DVALID)=$&h fall=15
meas tran pgacm find voutcm when v(DVALID)=$&h fall=5
meas tran intcm find intcm at=89.9u
meas tran webef find v(WE) at=89.99u
meas tran wemax max v(WE) from=90u to=90.05u
meas tran wemin min v(WE) from=90u to=90.05u
* the swap: state changes of (ONA, ONB) after the park ends (from 25 us), per rising edge
let sw = (v(xdut.xro.ona) gt h) + 2*(v(xdut.xro.onb) gt h)
let tv = time
let npts = length(sw)
let nsw = 0
let k = 1
let prev = sw[0]
while k < npts
  if (tv[k] gt 25u & sw[k] ne prev)
    let nsw = nsw + 1
  end
  let prev = sw[k]
  let k = k + 1
end
let swpe = nsw/20
let ovab = v(xdut.xro.ona)*v(xdut.xro.onb)/(vsup*vsup)
meas tran bothon max ovab from=25u
if (icu < 0 & t15 > 220u)
  let cu = -icu/1e6
  let c4 = 4*cu
  let c2 = 2*cu
  let c16 = 16*cu
  let stepmv = 1000*max(abs(wemax - webef), abs(wemin - webef))
  let intcmmv = 1000*intcm
  let pgacmmv = 1000*pgacm
  echo "fs_x2 = 100000"
  echo "cint_x2 = $&c4"
  echo "cin_x2 = $&c2"
  echo "cf_x2 = $&cu"
  echo "i_hi_x2 = 8e-08"
  echo "i_lo_x2 = -8e-08"
  echo "v_hi_x2 = $&v5"
  echo "v_lo_x2 = $&v9"
  echo "v_hi_x2_before = $&v4"
  echo "v_lo_x2_before = $&v8"
  echo "fs_x16 = 100000"
  echo "cint_x16 = $&c4"
  echo "cin_x16 = $&c16"
  echo "cf_x16 = $&cu"
  echo "i_hi_x16 = 1e-08"
  echo "i_lo_x16 = -1e-08"
  echo "v_hi_x16 = $&v11"
  echo "v_lo_x16 = $&v15"
  echo "v_hi_x16_before = $&v10"
  echo "v_lo_x16_before = $&v14"
  echo "inn_step_make_mv = $&stepmv"
  echo "int_out_cm_mv = $&intcmmv"
  echo "pga_out_cm_mv = $&pgacmmv"
  echo "swap_changes_per_edge = $&swpe"
  echo "swap_overlap = $&bothon"
else
  echo "chain100n: a sample was not found"
end
.endc
.end
