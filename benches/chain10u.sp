chain10u: whole circuit, 10 uA range at +-full scale, gain against equation (1)
* Whole macro (every analog block as transistors, the sequencer in d_cosim) with the Randles
* bench cell. 800 kHz clock from a 50 ohm source with 2 ns edges; RANGE = 0 (x2). Reset is
* released at 1 us; the first rising edge (1.5 us) leaves the park; samples are valid from
* the third edge after that. Iw = +10 uA up to a quarter period after the fourth edge, then
* -10 uA. The PGA output is read where DVALID falls (the user's sampling edge):
*   DVALID fall 2: window [e3, e4], Iw = +10 uA;  fall 4: window [e5, e6], Iw = -10 uA.
* R1: the buffers VCMR and VREFR return the whole integrated charge each period; their
* deviation is printed at the end of a reset (vcmr_dev_mv, vrefr_dev_mv).
.param ecell = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
VCK ck_s 0 PULSE(0 {vdd} 1.5u 2n 2n 623n 1250n)
RCK ck_s CLK 50
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge), then is released.
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 1u 0 1.002u {vdd})
VR1 RANGE1 0 0
VR0 RANGE0 0 0
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WE IF randles
IW WE IF PWL(0 10u 6.8125u 10u 6.8625u -10u)
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(VDD) v(VOUTP) v(VOUTN) v(DVALID) v(WE) v(xdut.xro.outp) v(xdut.xro.vcmr) v(xdut.xro.vrefr)
+ v(VREFL) v(xdut.xro.vcm) i(VCU)
.control
tran 2n 9.7u
let vsup = vecmax(v(VDD))
let h = vsup/2
meas tran icu avg i(VCU) from=300n to=1000n
meas tran vhi find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=2
meas tran vlo find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=4
meas tran tfall4 when v(DVALID)=$&h fall=4
* buffer deviation from their inputs at the end of the reset (just before each edge)
meas tran vcmr_e find v(xdut.xro.vcmr) at=6.49u
meas tran vcm_e find v(xdut.xro.vcm) at=6.49u
meas tran vrefr_e find v(xdut.xro.vrefr) at=6.49u
meas tran vrefl_e find v(VREFL) at=6.49u
if (icu < 0 & tfall4 > 0)
  let cu = -icu/1e6
  let cint = 50*cu
  let cin = 2*cu
  let cf = cu
  let dcm = (vcmr_e - vcm_e)*1e3
  let dref = (vrefr_e - vrefl_e)*1e3
  echo "fs_10u = 800000"
  echo "cint_10u = $&cint"
  echo "cin_10u = $&cin"
  echo "cf_10u = $&cf"
  echo "i_hi_10u = 1e-05"
  echo "i_lo_10u = -1e-05"
  echo "v_hi_10u = $&vhi"
  echo "v_lo_10u = $&vlo"
  echo "vcmr_dev_mv = $&dcm"
  echo "vrefr_dev_mv = $&dref"
else
  echo "chain10u: a sample was not found"
end
.endc
.end
