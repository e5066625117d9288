phasegen: sub-edge order, t_gap, phi2 hold and the bank swap, levels from the sequencer
* The levels come from the sequencer itself (d_cosim) through the same bridges as in the
* whole-chain decks (benches/inc/macro.inc), so that the bank, park and injector levels reach
* phasegen as they do there (R19). CLK from a 50 ohm source with 2 ns edges at 800 kHz; each
* output carries its wire load inside the block, and the bench adds 100 fF (the local switch
* inverters of the blocks it drives).
* RST_N pulses high at 12 ns and falls at 22 ns (the asynchronous reset takes effect on that
* edge), and rises at 200 ns with the clock stopped. Rising edges P0 = 300 ns (the parked
* window), P1 = 1550 ns (the park ends, bank B makes), P2 = 2800 ns (B breaks, A makes),
* P3 = 4050 ns; TEST and INJ high, so the injector fires from P1 on. The order is read at P2
* and the falling edge before it (2175 ns); the swap is counted over every edge.
.param vdd_h = {vdd/2}
.include benches/inc/macro.inc
VDD VDD 0 {vdd}
VCK ck0 0 PULSE(0 {vdd} 300n 2n 2n 623n 1250n)
RCK ck0 CLK 50
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 200n 0 202n {vdd})
VR1 RANGE1 0 0
VR0 RANGE0 0 0
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 {vdd}
VIJ INJ 0 {vdd}
XSEQ CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L DVALID OVRF VDD 0 seqlogic
XPG CLK ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L
+ ONA ONB RSTA RSTB TAPA TAPB PRE AZ REF CMA CMB CMAI CMBI ITN IR IBH IBL R10U R1N GB1 GB2 GB3 TEST PEN
+ VDD 0 phasegen
CL1 ONA 0 100f
CL2 ONB 0 100f
CL3 RSTA 0 100f
CL4 RSTB 0 100f
CL5 TAPA 0 100f
CL6 TAPB 0 100f
CL7 AZ 0 100f
CL8 REF 0 100f
CL9 ITN 0 100f
CL10 IR 0 100f
CL11 IBH 0 100f
CL12 IBL 0 100f
CL13 PRE 0 100f
CL14 CMBI 0 100f
CL15 CMAI 0 100f
.save v(VDD) v(CLK) v(ONA) v(ONB) v(RSTA) v(RSTB) v(TAPA) v(TAPB) v(AZ) v(REF) v(ITN) v(IR)
+ v(IBH) v(IBL) v(CMA) v(CMB) v(CMBI) v(CMAI) v(PRE)
.control
* print step 0.5 ns, which is also the largest step: the edges' times came out the same as
* with 0.1 ns (t_gap 2.911 ns, preset 0.922 ns at tt) in a quarter of the time
tran 0.5n 4700n
let vsup = vecmax(v(VDD))
let h = vsup/2
* P2 (2800 ns): bank B leaves, bank A joins
meas tran tclk when v(CLK)=$&h rise=1 td=2700n
meas tran taz when v(AZ)=$&h fall=1 td=2700n
meas tran ttapa when v(TAPB)=$&h fall=1 td=2700n
meas tran trstb when v(RSTA)=$&h fall=1 td=2700n
meas tran tbrk when v(ONB)=$&h fall=1 td=2700n
meas tran tprer when v(PRE)=$&h rise=1 td=2700n
meas tran tpref when v(PRE)=$&h fall=1 td=2700n
meas tran tmake when v(ONA)=$&h rise=1 td=2700n
meas tran tirf when v(IR)=$&h fall=1 td=2700n
meas tran titn when v(ITN)=$&h rise=1 td=2700n
meas tran tibl when v(IBL)=$&h rise=1 td=2700n
meas tran trsta when v(RSTB)=$&h rise=1 td=2700n
meas tran tref when v(REF)=$&h rise=1 td=2700n
* the integrator's CMFB shares its Cs from the preset on (CMBI), never with its refresh (CMAI)
meas tran tcmbi when v(CMBI)=$&h rise=1 td=2700n
meas tran tcmbif when v(CMBI)=$&h fall=1 td=2700n
* the falling edge before it (2175 ns): phi2 held until the auto-zero closes, which settles
* with the PGA's plates on the references; then the plates leave them, then the taps close
meas tran tclkf when v(CLK)=$&h fall=1 td=2100n
meas tran treff when v(REF)=$&h fall=1 td=2100n
meas tran tazr when v(AZ)=$&h rise=1 td=2100n
meas tran ttapr when v(TAPB)=$&h rise=1 td=2100n
meas tran titnf when v(ITN)=$&h fall=1 td=2100n
meas tran tiblf when v(IBL)=$&h fall=1 td=2100n
meas tran tibhr when v(IBH)=$&h rise=1 td=2100n
meas tran tirr when v(IR)=$&h rise=1 td=2100n
* the swap over the whole run: no overlap of the banks, nor of the preset with a bank; one
* make at each of P1, P2, P3 and none elsewhere (rises of ONA plus ONB after the park)
let ovl = vecmax(v(CMA)*v(CMB)/(vsup*vsup))
let ovli = vecmax(v(CMAI)*v(CMBI)/(vsup*vsup))
* (from 100 ns: before the reset reaches the latches at power-up their state is not defined)
let ovab = v(ONA)*v(ONB)/(vsup*vsup)
let ovpre = v(PRE)*(v(ONA)+v(ONB))/(vsup*vsup)
meas tran bothon max ovab from=100n
meas tran preon max ovpre from=100n
let sw = (v(ONA) gt h) + 2*(v(ONB) gt h)
let nsw = 0
let k = 1
let npts = length(sw)
let tv = time
let prev = sw[0]
while k < npts
  if (tv[k] gt 1000n & sw[k] ne prev)
    let nsw = nsw + 1
  end
  let prev = sw[k]
  let k = k + 1
end
if (tclk > 0 & taz > 0 & ttapa > 0 & trstb > 0 & tbrk > 0 & tmake > 0 & tprer > 0 & tpref > 0 & tref > 0 & tclkf > 0 & treff > 0 & tazr > 0 & ttapr > 0 & titn > 0 & tibl > 0 & tirf > 0 & trsta > 0 & titnf > 0 & tiblf > 0 & tibhr > 0 & tirr > 0 & tcmbi > 0 & tcmbif > 0)
  let order = 1
  if (taz >= ttapa | ttapa >= trstb | trstb >= tmake | tbrk >= tmake | tmake >= titn | tirf >= titn | titn >= tibl | tbrk >= trsta | tibl >= tref)
    let order = 0
  end
  if (tbrk >= tprer | tprer >= tpref | tpref > tmake | tcmbi < tprer | ovli > 0.1)
    let order = 0
  end
  if (tazr >= treff | treff >= ttapr | titnf >= tiblf | tiblf >= tibhr | tibhr >= tirr | ovl > 0.1 | bothon > 0.1 | preon > 0.1)
    let order = 0
  end
  let tgap = (tmake - taz)*1e9
  let hold = (tazr - tclkf)*1e9
  let tsample = (taz - tclk)*1e9
  let settle_az = (treff - tazr)*1e9
  let tpre = (tpref - tprer)*1e9
  echo "order_ok = $&order"
  echo "t_gap_ns = $&tgap"
  echo "hold_ns = $&hold"
  echo "sample_delay_ns = $&tsample"
  echo "az_before_tap_ns = $&settle_az"
  echo "preset_ns = $&tpre"
  let tshare = (tcmbif - tcmbi)*1e9
  echo "int_cmfb_share_ns = $&tshare"
  echo "swap_overlap = $&bothon"
  echo "swap_changes = $&nsw"
else
  echo "a phasegen edge was not found"
end
.endc
.end
