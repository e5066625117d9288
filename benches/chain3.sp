chain3: whole circuit, all three ranges in one run at the typical corner, sequencer acting
* One sequencer (d_cosim) and two copies of the analog macro (every block as transistors) that
* share its levels, each with its own Randles cell and bench sources: XP carries +FS/2 of the
* range in use, XM -FS/2 (one Icarus simulation serves one ngspice run, hence one sequencer).
* The currents change with the range, and each range is read on windows in steady state,
* late in its segment: the control amplifier's WE sense is low-passed at 5 kHz (32 us), so
* after a range change the cell's interface takes several of its time constants to settle
* (R15, R17); the window before each read is printed too.
* Each copy takes its cell's baseline as a user does (nullg, NULLON, benches/inc/levels.inc): on
* the 1 nA range a millivolt of RE-to-WE error across Rct is a whole full scale. The 1 nA
* currents start at zero: each copy finds its baseline at Iw = 0 in the first 1 nA window,
* from 210 us to 650 us, and holds it from there; the currents then ramp to +-0.5 nA over
* 1 us. That window is discarded by the sequencer; the reads come 1.6 and 2.6 ms later.
* The bench clock changes with the range (benches/inc/chain3_clk.inc, generated): 8 periods at
* 800 kHz from 18 us (RANGE 0, 10 uA), 16 at 100 kHz from 30 us (RANGE 1, 100 nA), 5 at 1 kHz
* from 200 us (RANGE 2, 1 nA), all at x2. The fourth edge of each segment gives its first valid
* sample; reads where DVALID falls: 5 (10 uA, the segment's last window; 4 before it), 18
* (100 nA, its last; 17 before it), 20 (1 nA, the second valid window, 1 ms long; 19 before it).
* The 10 uA segment carries its currents from the start, as chain10u does, which reads its
* second valid window; it had 16 periods before, and the 100 nA segment 20 (CI time). The
* 100 nA currents fall to zero at the range change (190.5 us).
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge) and is held, with the clock stopped, until 17.5 us: the parked
* macros hold WE with their integrators as followers while the control loops and the cells
* settle from the operating point (the co-simulated logic has no state before its first event).
* The cell currents start at zero and ramp up between 1 and 2 us, once the reset holds WE
* (at the operating point no bank is online and WE is not held).
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
.options klu
.param ecell = 0
.param nullg = 20u
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
.include benches/inc/chain3_clk.inc
VDD VDD 0 {vdd}
VNULLON NULLON 0 PWL(0 0 210u 0 211u 1 649u 1 650u 0)
RCK CK_s CLK 50
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 17.5u 0 17.502u {vdd})
* RANGE: 0 until 28.6 us, 1 until 190.5 us, then 2
VR1 RANGE1 0 PWL(0 0 190.5u 0 190.502u {vdd})
VR0 RANGE0 0 PWL(0 0 28.6u 0 28.602u {vdd} 190.5u {vdd} 190.502u 0)
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 0
VIJ INJ 0 0
XSEQ CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L DVALID OVRF VDD 0 seqlogic
* XP: +5 uA, +50 nA from 28.6 us (50 ns ramps), 0 from 190.5 us, +0.5 nA from 650 us
XP WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD 0 readout
XCELL CE RE WE IF randles
IW WE IF PWL(0 0 1u 0 2u 5u 28.6u 5u 28.65u 50n 190.5u 50n 190.55u 0 650u 0 651u 0.5n)
* XM: the negative currents, its own levels and ADC load
VVREFLM vreflm_s 0 0.40
RVREFLM vreflm_s VREFLM 100
VVREFHM vrefhm_s 0 0.90
RVREFHM vrefhm_s VREFHM 100
VVSETM vsetm_s vnullm_s {0.40 + ecell}
RVSETM vsetm_s VSETM 100
* XM's baseline, as XP's (benches/inc/levels.inc)
BNULLIM nnullm 0 I = {nullg}*v(NULLON)*(v(IFM) - v(WEM))
CNULLM nnullm 0 1n
RNULLM nnullm 0 1e15 noisy=0
BNULLVM vnullm_s 0 V = v(nnullm)
.ic v(nnullm)=0
IIBIASM 0 IBIASM 2u
XM WEM REM CEM VSETM VREFLM VREFHM IBIASM VOUTPM VOUTNM CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD 0 readout
XCELLM CEM REM WEM IFM randles
IWM WEM IFM PWL(0 0 1u 0 2u -5u 28.6u -5u 28.65u -50n 190.5u -50n 190.55u 0 650u 0 651u -0.5n)
CADCPM VOUTPM 0 2p
CADCNM VOUTNM 0 2p
.save v(VDD) v(VOUTP) v(VOUTN) v(VOUTPM) v(VOUTNM) v(DVALID) v(WE) v(WEM) i(VCU)
.control
tran 2n 4.71m 0 1u
let vsup = vecmax(v(VDD))
let h = vsup/2
let vout = v(VOUTP) - v(VOUTN)
let voutm = v(VOUTPM) - v(VOUTNM)
meas tran icu avg i(VCU) from=300n to=1000n
meas tran v1 find vout when v(DVALID)=$&h fall=5
meas tran m1 find voutm when v(DVALID)=$&h fall=5
meas tran v1b find vout when v(DVALID)=$&h fall=4
meas tran m1b find voutm when v(DVALID)=$&h fall=4
meas tran v2 find vout when v(DVALID)=$&h fall=18
meas tran m2 find voutm when v(DVALID)=$&h fall=18
meas tran v2b find vout when v(DVALID)=$&h fall=17
meas tran m2b find voutm when v(DVALID)=$&h fall=17
meas tran v3 find vout when v(DVALID)=$&h fall=20
meas tran m3 find voutm when v(DVALID)=$&h fall=20
meas tran v3b find vout when v(DVALID)=$&h fall=19
meas tran m3b find voutm when v(DVALID)=$&h fall=19
meas tran t3 when v(DVALID)=$&h fall=20
meas tran t1 when v(DVALID)=$&h fall=5
meas tran t2 when v(DVALID)=$&h fall=18
if (icu < 0 & t1 > 26u & t1 < 29u & t2 > 180u & t2 < 190u & t3 > 4.65m)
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
  echo "v_lo_10u = $&m1"
  echo "v_hi_10u_before = $&v1b"
  echo "v_lo_10u_before = $&m1b"
  echo "fs_100n = 100000"
  echo "cint_100n = $&c4"
  echo "cin_100n = $&c2"
  echo "cf_100n = $&cu"
  echo "i_hi_100n = 5e-08"
  echo "i_lo_100n = -5e-08"
  echo "v_hi_100n = $&v2"
  echo "v_lo_100n = $&m2"
  echo "v_hi_100n_before = $&v2b"
  echo "v_lo_100n_before = $&m2b"
  echo "fs_1n = 1000"
  echo "cint_1n = $&c4"
  echo "cin_1n = $&c2"
  echo "cf_1n = $&cu"
  echo "i_hi_1n = 5e-10"
  echo "i_lo_1n = -5e-10"
  echo "v_hi_1n = $&v3"
  echo "v_lo_1n = $&m3"
  echo "v_hi_1n_before = $&v3b"
  echo "v_lo_1n_before = $&m3b"
else
  echo "chain3: a sample was not found"
end
.endc
.end
