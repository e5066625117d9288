chain10u: whole circuit, 10 uA range at +-full scale, gain against equation (1)
* One sequencer (d_cosim) and two copies of the analog macro (every block as transistors)
* that share its levels, each with its own Randles cell and bench sources: XP carries
* Iw = +10 uA, XM Iw = -10 uA, from the start, so that each control loop and cell has settled
* before the first window (after a current step the cell's double layer takes several of the
* control loop's time constants to settle, which a short run cannot wait for). One Icarus
* simulation serves one ngspice run, hence one sequencer for both.
* 800 kHz clock from a 50 ohm source with 2 ns edges; RANGE = 0 (x2).
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge) and is held, with the clock stopped, until 17.5 us: the parked
* macro holds WE with its integrator as a follower while the control loop and the cell settle
* from the operating point (the co-simulated logic has no state before its first event).
* The cell currents start at zero and ramp up between 1 and 2 us, once the reset holds WE
* (at the operating point no bank is online and WE is not held).
* Settled reads (R20): the gain is read on the window presented at DVALID's tenth fall (the
* tenth valid window, [e11, e12], 13.75 us after the clock starts), with the eighth and ninth
* beside it. After the park the control amplifier's WE-sense low-pass (46 kHz, 3.4 us) moves RE from
* the park's level of WE to the running one, and Cdl times that move is read as current: the
* second window, which this deck read before, was off by +1.45 % (tt), +1.06 % (ss_cold) and
* +1.32 % (ff_hot). In a
* longer variant of this deck that read 22 windows (signoff sim of each corner, int_core
* extracted), the tenth window's error lay within 0.033 % (tt), 0.086 % (ss_cold) and 0.025 %
* (ff_hot) of the 22nd's, 15 us (4.4 low-pass time constants) later, where windows 20 to 22
* agreed within 0.01 % (doc/design_review.rst, R20).
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
.options klu
.param ecell = 0
.param nullg = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
VCK ck_s 0 PULSE(0 {vdd} 18u 2n 2n 623n 1250n)
RCK ck_s CLK 50
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 17.5u 0 17.502u {vdd})
VR1 RANGE1 0 0
VR0 RANGE0 0 0
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 0
VIJ INJ 0 0
XSEQ CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L DVALID OVRF VDD 0 seqlogic
* XP: Iw = +10 uA, the bench levels of benches/inc/levels.inc
XP WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD 0 readout
XCELL CE RE WE IF randles
IW WE IF PWL(0 0 1u 0 2u 10u)
* XM: Iw = -10 uA, its own levels through the same source impedances, its own ADC load
VVREFLM vreflm_s 0 0.40
RVREFLM vreflm_s VREFLM 100
VVREFHM vrefhm_s 0 0.90
RVREFHM vrefhm_s VREFHM 100
VVSETM vsetm_s 0 {0.40 + ecell}
RVSETM vsetm_s VSETM 100
IIBIASM 0 IBIASM 2u
XM WEM REM CEM VSETM VREFLM VREFHM IBIASM VOUTPM VOUTNM CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD 0 readout
XCELLM CEM REM WEM IFM randles
IWM WEM IFM PWL(0 0 1u 0 2u -10u)
CADCPM VOUTPM 0 2p
CADCNM VOUTNM 0 2p
.save v(VDD) v(VOUTP) v(VOUTN) v(VOUTPM) v(VOUTNM) v(DVALID) v(WE) v(WEM) v(xp.vcmr) v(xp.vrefr)
+ v(VREFL) v(xp.vcm) i(VCU)
.control
tran 2n 33.7u 0 50n
let vsup = vecmax(v(VDD))
let h = vsup/2
let vout = v(VOUTP) - v(VOUTN)
let voutm = v(VOUTPM) - v(VOUTNM)
meas tran icu avg i(VCU) from=300n to=1000n
meas tran vhi find vout when v(DVALID)=$&h fall=10
meas tran vlo find voutm when v(DVALID)=$&h fall=10
meas tran vhi9 find vout when v(DVALID)=$&h fall=9
meas tran vlo9 find voutm when v(DVALID)=$&h fall=9
meas tran vhi8 find vout when v(DVALID)=$&h fall=8
meas tran vlo8 find voutm when v(DVALID)=$&h fall=8
meas tran tfall2 when v(DVALID)=$&h fall=10
* buffer deviation from their inputs at the end of the reset (just before e4)
meas tran vcmr_e find v(xp.vcmr) at=22.99u
meas tran vcm_e find v(xp.vcm) at=22.99u
meas tran vrefr_e find v(xp.vrefr) at=22.99u
meas tran vrefl_e find v(VREFL) at=22.99u
if (icu < 0 & abs(tfall2 - 33.625u) < 0.1u)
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
  echo "v_hi_w9_10u = $&vhi9"
  echo "v_lo_w9_10u = $&vlo9"
  echo "v_hi_w8_10u = $&vhi8"
  echo "v_lo_w8_10u = $&vlo8"
  echo "vcmr_dev_mv = $&dcm"
  echo "vrefr_dev_mv = $&dref"
else
  echo "chain10u: a sample was not found"
end
.endc
.end
