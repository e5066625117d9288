startup: the whole circuit reaches its operating point from a supply ramp
* One macro (transistors, the sequencer in d_cosim) with the Randles cell, every node at 0 V
* to begin with (uic): VDD ramps from 0 to the corner's supply in 10 us while RST_N is low
* (its falling edge at 22 ns applies the reset, as a power-on reset does); RST_N rises at
* 230 us (the control amplifier's 5 kHz WE-sense low-pass, 32 us, starts from 0 V: the reset
* covers five of its time constants) and the 800 kHz clock starts at 230.5 us. At 236.7 us,
* five periods later, the bench checks that every bias and reference has come up and the loops
* hold: VCM within 5 mV of its divider value (R13), VCMR and VREFR within 20 mV of their inputs,
* WE within 20 mV of VREFL, the integrator's output CM within 50 mV of VCM, the PGA outputs'
* CM within 50 mV of VCM, RE within 20 mV of VSET. started = 1 when all hold.
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
.options klu
.param ecell = 0
.param nullg = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 PWL(0 0 10u {vdd})
VCK ck_s 0 PULSE(0 {vdd} 230.5u 2n 2n 623n 1250n)
RCK ck_s CLK 50
VRST RST_N 0 PWL(0 0 10n 0 12n 1.8 20n 1.8 22n 0 230u 0 230.002u {vdd})
VR1 RANGE1 0 0
VR0 RANGE0 0 0
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WE IF randles
IW WE IF 0
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(VDD) v(WE) v(RE) v(VSET) v(VREFL) v(VREFH) v(VOUTP) v(VOUTN) v(xdut.xro.vcm)
+ v(xdut.xro.vcmr) v(xdut.xro.vrefr) v(xdut.xro.outp) v(xdut.xro.outn)
.control
tran 5n 236.8u 0 50n uic
meas tran vcm find v(xdut.xro.vcm) at=236.7u
meas tran vcmr find v(xdut.xro.vcmr) at=236.7u
meas tran vrefr find v(xdut.xro.vrefr) at=236.7u
meas tran vrefl find v(VREFL) at=236.7u
meas tran vrefh find v(VREFH) at=236.7u
meas tran vwe find v(WE) at=236.7u
meas tran vre find v(RE) at=236.7u
meas tran vset find v(VSET) at=236.7u
meas tran icm find v(xdut.xro.outp) at=236.7u
meas tran icmn find v(xdut.xro.outn) at=236.7u
meas tran pcp find v(VOUTP) at=236.7u
meas tran pcn find v(VOUTN) at=236.7u
let vcm0 = (vrefl + vrefh)/2
let ok = 1
if (abs(vcm - vcm0) > 0.005 | abs(vcmr - vcm) > 0.02 | abs(vrefr - vrefl) > 0.02)
  let ok = 0
end
if (abs(vwe - vrefl) > 0.02 | abs(vre - vset) > 0.02)
  let ok = 0
end
if (abs((icm + icmn)/2 - vcm) > 0.05 | abs((pcp + pcn)/2 - vcm) > 0.05)
  let ok = 0
end
let dvcm = (vcm - vcm0)*1e3
let dwe = (vwe - vrefl)*1e3
let dre = (vre - vset)*1e3
let icmdev = ((icm + icmn)/2 - vcm)*1e3
let pcmdev = ((pcp + pcn)/2 - vcm)*1e3
echo "vcm_dev_mv = $&dvcm"
echo "we_dev_mv = $&dwe"
echo "re_dev_mv = $&dre"
echo "int_cm_dev_mv = $&icmdev"
echo "pga_cm_dev_mv = $&pcmdev"
echo "started = $&ok"
.endc
.end
