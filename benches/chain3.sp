chain3: whole circuit, all three ranges in one run at the typical corner, sequencer acting
* One macro (transistors, the sequencer in d_cosim) with the Randles bench cell. The bench
* clock changes with the range (benches/inc/chain3_clk.inc, generated): 6 periods at
* 800 kHz from 1.5 us (RANGE 0, 10 uA), 6 at 100 kHz from 12 us (RANGE 1, 100 nA), 6 at
* 1 kHz from 100 us (RANGE 2, 1 nA), all at x2. After each range change the sequencer
* discards two samples, so the third rising edge of each segment gives the first valid one.
* Iw = +FS/2 up to a quarter period after that edge, then -FS/2; the PGA output is read
* where DVALID falls:
*   10 uA:  DVALID falls 1 (+5 uA) and 3 (-5 uA)
*   100 nA: falls 4 (+50 nA) and 6 (-50 nA)
*   1 nA:   falls 7 (+0.5 nA) and 9 (-0.5 nA)
.param ecell = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
.include benches/inc/chain3_clk.inc
VDD VDD 0 {vdd}
RCK CK_s CLK 50
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge), then is released.
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 1u 0 1.002u {vdd})
* RANGE: 0 until 8.6 us, 1 until 67.5 us, then 2
VR1 RANGE1 0 PWL(0 0 67.5u 0 67.502u {vdd})
VR0 RANGE0 0 PWL(0 0 8.6u 0 8.602u {vdd} 67.5u {vdd} 67.502u 0)
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WE IF randles
* +5u, step to -5u at 5.5625 us; +50n from 8.6 us, -50n from 44.5 us; +0.5n from 67.5 us,
* -0.5n from 3.35 ms (50 ns ramps)
IW WE IF PWL(0 5u 5.5625u 5u 5.6125u -5u 8.6u -5u 8.65u 50n 44.5u 50n 44.55u -50n
+ 67.5u -50n 67.55u 0.5n 3.35m 0.5n 3.35005m -0.5n)
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(VDD) v(VOUTP) v(VOUTN) v(DVALID) v(WE) v(xdut.xro.outp) i(VCU)
.control
tran 10n 5.62m
let vsup = vecmax(v(VDD))
let h = vsup/2
meas tran icu avg i(VCU) from=300n to=1000n
meas tran v1 find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=1
meas tran v3 find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=3
meas tran v4 find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=4
meas tran v6 find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=6
meas tran v7 find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=7
meas tran v9 find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=9
meas tran t9 when v(DVALID)=$&h fall=9
if (icu < 0 & t9 > 5m)
  let cu = -icu/1e6
  let c50 = 50*cu
  let c4 = 4*cu
  let c2 = 2*cu
  echo "fs_10u = 800000"
  echo "cint_10u = $&c50"
  echo "cin_10u = $&c2"
  echo "cf_10u = $&cu"
  echo "i_hi_10u = 5e-06"
  echo "i_lo_10u = -5e-06"
  echo "v_hi_10u = $&v1"
  echo "v_lo_10u = $&v3"
  echo "fs_100n = 100000"
  echo "cint_100n = $&c4"
  echo "cin_100n = $&c2"
  echo "cf_100n = $&cu"
  echo "i_hi_100n = 5e-08"
  echo "i_lo_100n = -5e-08"
  echo "v_hi_100n = $&v4"
  echo "v_lo_100n = $&v6"
  echo "fs_1n = 1000"
  echo "cint_1n = $&c4"
  echo "cin_1n = $&c2"
  echo "cf_1n = $&cu"
  echo "i_hi_1n = 5e-10"
  echo "i_lo_1n = -5e-10"
  echo "v_hi_1n = $&v7"
  echo "v_lo_1n = $&v9"
else
  echo "chain3: a sample was not found"
end
.endc
.end
