intota: integrator OTA (int_core) open-loop differential gain, GBW and input noise, chain load on the 10 uA range
* What it measures: dc_gain_db = |V(OUTP)-V(OUTN)| / |V(INP)-V(INN)| at 0.01 Hz, output CM held by the
* core's own SC-CMFB (frozen in phase CMA: Cc alone on the sinks' gates). gbw_hz: unity crossing of the
* bank side's gain 2*V(OUTP)/(V(INP)-V(INN)) (the differential gain of a balanced load; OUTP carries the
* 50 pF bank, OUTN only the CMFB caps, so the plain differential crossing is OUTN's and means little);
* ol_pm_deg: 180 deg + its phase there; noise_1hz_uv: input-referred noise density at 1 Hz.
* Chain load: int_banks on OUTP/OUTN with bank A online on the 10 uA range (50 pF from OUTP to the bank top,
* which sits on a bench source standing for the virtual ground INN), its P tap closed onto a 2 pF PGA Cin
* (x2), band-limit load off. The core's INN switches are open; INN is driven by the bench.

.param vrefl=0.40 vcm=0.65
Vdd vdd 0 {vdd}
Vss vss 0 0
* bench references through their source impedance
Vrefl nrefl 0 {vrefl}
Rrefl nrefl inp 100            ; bench: VREFL pin source, 100 Ohm
Vvcm vcm 0 {vcm}               ; bench: VCM (the bias block's divider output, stands in)
Vvcmr vcmr 0 {vcm}             ; bench: VCMR buffer output
Vvrefr vrefr 0 {vrefl}         ; bench: VREFR buffer output
Vtop ntop 0 {vrefl}            ; bench: the virtual ground INN that the bank top sees in the chain
Ib vdd ib 2u                   ; bench: 2 uA bias current into IB (the bias block's PMOS mirror)
* controls (static): bank A online on the 10 uA range, CMFB frozen in phase CMA
Vona ona 0 {vdd}
Vonb onb 0 0
Vrsta rsta 0 0
Vrstb rstb 0 {vdd}
Vtapa tapa 0 {vdd}
Vtapb tapb 0 0
Vr10u r10u 0 {vdd}
Vr1n r1n 0 0
Vcma cma 0 {vdd}
Vcmb cmb 0 0
Voff off 0 0

xdut inp inn outp outn ta tb ti vcm vcm ib off off off cma cmb vdd vss int_core
xbk outp outn ntop tb tp tn vcmr vrefr ona onb rsta rstb tapa tapb vss r10u r1n vdd vss int_banks
Cti ti vss 1p                  ; bench: the injector's 1 pF top plate, parked
Rti ti vrefr 1k                ; bench: the injector's top plate held at VREFR
Cpga_p tp vrefr 2p             ; bench: PGA Cin (x2) from the P tap to its virtual ground
Cpga_n tn vrefr 2p             ; bench: PGA Cin (x2) from the N tap

* bench-only DC servos, each through a 1e12 H inductor (a short at DC that supplies the junction
* leakage of the off switches, as the refresh does; 6e12 Ohm at 1 Hz, invisible above 0.01 Hz):
* (1) the SC-CMFB's stored level, CMFB = VBN + CM - VCM, which the switched capacitors reach in
* steady state; (2) the input offset: INN is pulled to null V(OUTP)-V(OUTN), and driven in AC through
* 1 F from the stimulus Vac. (A 1e12 Ohm servo lost to the switches' junction leakage: CMFB sat 0.6 V off.)
Bcm ncm 0 v = v(ib) + (v(outp)+v(outn))/2 - v(vcm)
Lcm ncm xdut.cmfb 1e12
Bfb nfb 0 v = v(inp) + 10*(v(outp)-v(outn))
Lfb nfb inn 1e12
Vac nac 0 dc 0 ac 1
Cac nac inn 1

* (no .save: an AC and a noise run of a small circuit; .save also stops the noise analysis storing its output)
.control
op
let ivdd_ua = -i(vdd)*1e6
let vcmo = (v(outp)+v(outn))/2
let vdo = v(outp)-v(outn)
echo "info: Idd $&ivdd_ua uA, output CM $&vcmo V, differential $&vdo V"
ac dec 20 0.01 1e9
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hp = 2*v(outp)/(v(inp)-v(inn))
let gdb = db(h)
let gpdb = db(hp)
let ph = 180/pi*cph(hp)
let dc_gain_db = gdb[0]
meas ac fu when gpdb=0
if fu > 0
  let gbw_hz = fu
  meas ac phu find ph at=fu
  let ol_pm_deg = 180 + phu
  echo "dc_gain_db = $&dc_gain_db"
  echo "gbw_hz = $&gbw_hz"
  echo "ol_pm_deg = $&ol_pm_deg"
else
  echo "error: no unity crossing of the open-loop gain"
end
noise v(outp,outn) vac dec 10 0.1 100
setplot noise1
let n1 = inoise_spectrum[10]*1e6
let nf = frequency[10]
echo "info: input noise at $&nf Hz"
echo "noise_1hz_uv = $&n1"
.endc
.end
