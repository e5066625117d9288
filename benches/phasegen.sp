phasegen: sub-edge order, t_gap and phi2 hold
* The sequencer's levels come from bench sources with 0.5 ns edges, 0.6 ns after CLK's rising
* edge crosses mid-supply (a flop's clock-to-output plus a bridge); CLK from a 50 ohm bench source with 2 ns
* edges at 800 kHz. Every output carries its estimated wire load inside the block; the bench
* adds 100 fF on each (the local switch inverters of the blocks it drives).
VDD VDD 0 {vdd}
VCK ck0 0 PULSE(0 {vdd} 100n 2n 2n 623n 1250n)
RCK ck0 CLK 50
* bank A online before 100 ns, bank B from the edge at 100 ns, bank A again from 1350 ns
VONA ONA_L 0 PWL(0 {vdd} 101.35n {vdd} 101.85n 0 1351.35n 0 1351.85n {vdd})
VONB ONB_L 0 PWL(0 0 101.35n 0 101.85n {vdd} 1351.35n {vdd} 1351.85n 0)
VPRK PARK_L 0 0
VINJ INJ_L 0 {vdd}
VR10 R10U_L 0 {vdd}
VR1N R1N_L 0 0
VG1 GB1_L 0 0
VG2 GB2_L 0 0
VG3 GB3_L 0 0
VTS TEST_L 0 0
XPG CLK ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L
+ ONA ONB RSTA RSTB TAPA TAPB AZ REF CMA CMB ITN IR IBH IBL R10U R1N GB1 GB2 GB3 TEST PEN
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
.save v(VDD) v(CLK) v(ONA) v(ONB) v(RSTA) v(RSTB) v(TAPA) v(TAPB) v(AZ) v(REF) v(ITN) v(IR) v(IBH) v(IBL) v(CMA) v(CMB)
.control
tran 0.1n 1600n
let vsup = vecmax(v(VDD))
let h = vsup/2
* the second rising edge (1350 ns): bank B leaves, bank A joins
meas tran tclk when v(CLK)=$&h rise=1 td=1300n
meas tran taz when v(AZ)=$&h fall=1 td=1300n
meas tran ttapa when v(TAPB)=$&h fall=1 td=1300n
meas tran trstb when v(RSTA)=$&h fall=1 td=1300n
meas tran tbrk when v(ONB)=$&h fall=1 td=1300n
meas tran tmake when v(ONA)=$&h rise=1 td=1300n
meas tran tirf when v(IR)=$&h fall=1 td=1300n
meas tran titn when v(ITN)=$&h rise=1 td=1300n
meas tran tibl when v(IBL)=$&h rise=1 td=1300n
meas tran trsta when v(RSTB)=$&h rise=1 td=1300n
meas tran tref when v(REF)=$&h rise=1 td=1300n
* the falling edge before it (975 ns): hold, auto-zero and taps
meas tran tclkf when v(CLK)=$&h fall=1 td=700n
meas tran treff when v(REF)=$&h fall=1 td=700n
meas tran tazr when v(AZ)=$&h rise=1 td=700n
meas tran ttapr when v(TAPB)=$&h rise=1 td=700n
meas tran titnf when v(ITN)=$&h fall=1 td=700n
meas tran tiblf when v(IBL)=$&h fall=1 td=700n
meas tran tibhr when v(IBH)=$&h rise=1 td=700n
meas tran tirr when v(IR)=$&h rise=1 td=700n
* CMFB phases never overlap
let ovl = vecmax(v(CMA)*v(CMB)/(vsup*vsup))
let bothon = vecmax(v(ONA)*v(ONB)/(vsup*vsup))
if (tclk > 0 & taz > 0 & ttapa > 0 & trstb > 0 & tbrk > 0 & tmake > 0 & tref > 0 & tclkf > 0 & treff > 0 & tazr > 0 & ttapr > 0 & titn > 0 & tibl > 0 & tirf > 0 & trsta > 0 & titnf > 0 & tiblf > 0 & tibhr > 0 & tirr > 0)
  let order = 1
  if (taz >= ttapa | ttapa >= trstb | trstb >= tmake | tbrk >= tmake | tmake >= titn | tirf >= titn | titn >= tibl | tbrk >= trsta | tibl >= tref)
    let order = 0
  end
  if (treff >= tazr | tazr >= ttapr | titnf >= tiblf | tiblf >= tibhr | tibhr >= tirr | ovl > 0.1 | bothon > 0.1)
    let order = 0
  end
  let tgap = (tmake - taz)*1e9
  let hold = (treff - tclkf)*1e9
  let tsample = (taz - tclk)*1e9
  let settle_az = (ttapr - tazr)*1e9
  echo "order_ok = $&order"
  echo "t_gap_ns = $&tgap"
  echo "hold_ns = $&hold"
  echo "sample_delay_ns = $&tsample"
  echo "az_before_tap_ns = $&settle_az"
else
  echo "a phasegen edge was not found"
end
.endc
.end
