test10u: test-mode gain against external-current gain, 10 uA range
* One sequencer (d_cosim) and two copies of the analog macro that share its period levels:
* XT, production test as the tester runs it: TEST = 1 (bias from the internal resistor,
*   control amplifier and RE buffer off), WE open, IBIAS open, only VREFL and VREFH; the
*   sequencer's own TEST and INJ levels drive it.
* XE, external current: the same macro with the Randles cell and a bench current Iw at WE,
*   in normal mode: its TEST and INJ levels are held low by the bench (one Icarus simulation
*   serves one ngspice run, so the two copies can't each have a sequencer).
* Clock 800 kHz from a 50 ohm source with 2 ns edges, RANGE = 0, x2. Reset released at
* 1e-06; edges e_k at 1.5e-06 + k*1.25e-06; e3 gives the first valid sample.
* XT: INJ rises a quarter period after e2, so the injector fires in [e3, e4]:
*   DVALID fall 1 (e3) is injector off, fall 2 (e4) injector on.
* XE: Iw = 0, then Itest (nominal 1 pF * 0.5 V * fs = 4e-07) from a quarter period after
*   e3: fall 1 (e3) at zero, fall 3 (e5) at Itest.
* Itest in the figure uses the corner's Ctest (the replica unit) and the measured VREFH - VREFL.
.param ecell = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
VCK ck_s 0 PULSE(0 {vdd} 1.5e-06 2n 2n 6.23e-07 1.25e-06)
RCK ck_s CLK 50
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge), then is released.
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 1e-06 0 1.002e-06 {vdd})
VR1 RANGE1 0 0
VR0 RANGE0 0 0
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 {vdd}
VIJ INJ 0 PWL(0 0 4.3125e-06 0 4.3145e-06 {vdd})
XSEQ CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L DVALID OVRF VDD 0 seqlogic
* production-test copy: WE, RE, CE and IBIAS open (100 Mohm pad paths give the open pins a DC
* level); VSET on VREFL; the tester's own two levels through 100 ohm
VVREFLT vreflt_s 0 0.40
RVREFLT vreflt_s VREFLT 100
VVREFHT vrefht_s 0 0.90
RVREFHT vrefht_s VREFHT 100
XT WET RET CET VREFLT VREFLT VREFHT IBT VOUTTP VOUTTN CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD 0 readout
RPWE WET 0 100Meg
RPRE RET 0 100Meg
RPCE CET 0 100Meg
RPIB IBT 0 100Meg
CADTP VOUTTP 0 2p
CADTN VOUTTN 0 2p
* external-current copy, normal mode
VTL0 TESTL0 0 0
VIL0 INJL0 0 0
XE WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK
+ ONA_L ONB_L PARK_L INJL0 R10U_L R1N_L GB1_L GB2_L GB3_L TESTL0 VDD 0 readout
XCELL CE RE WE IF randles
IW WE IF PWL(0 0 5.5625e-06 0 5.56875e-06 4e-07)
.save v(VDD) v(VOUTP) v(VOUTN) v(VOUTTP) v(VOUTTN) v(DVALID) v(WET) v(WE) v(VREFHT) v(VREFLT) i(VCU)
.control
tran 2.5e-09 8.4375e-06
let vsup = vecmax(v(VDD))
let h = vsup/2
meas tran icu avg i(VCU) from=300n to=1000n
meas tran voff find v(VOUTTP,VOUTTN) when v(DVALID)=$&h fall=1
meas tran von find v(VOUTTP,VOUTTN) when v(DVALID)=$&h fall=2
meas tran vextlo find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=1
meas tran vexthi find v(VOUTP,VOUTN) when v(DVALID)=$&h fall=3
meas tran t3 when v(DVALID)=$&h fall=3
meas tran dvref avg v(VREFHT,VREFLT) from=2.75e-06 to=7.75e-06
if (icu < 0 & t3 > 7.75e-06)
  let cu = -icu/1e6
  echo "fs = 800000"
  echo "ctest = $&cu"
  echo "dv_ref = $&dvref"
  echo "v_on = $&von"
  echo "v_off = $&voff"
  echo "v_ext_hi = $&vexthi"
  echo "v_ext_lo = $&vextlo"
  echo "i_ext_hi = 4e-07"
  echo "i_ext_lo = 0"
else
  echo "test10u: a sample was not found"
end
.endc
.end
