noise1n: input-referred noise on the 1 nA range (an estimate from .noise and kT/C)
* ngspice has no periodic noise analysis and its devices are silent in transient: the noise of
* this clocked circuit is an ESTIMATE from .noise in frozen switch states plus kT/C terms.
*
* The whole analog top (cells/readout.spice) with the Randles bench cell, its resistors
* noiseless (rnoisy=0: the row excludes the cell's resistor noise), the control loop closed,
* on the 1 nA range: fs = 1 kHz, bank C4 = 4 pF online, PGA x2 (Cin 2 pF, Cf 1 pF a side),
* R1N high (band-limit load on the integrator outputs; ctrl_amp's WE-sense pair on INN itself,
* so the cell's interface follows WE), R10U
* low (each bank's 46 pF hangs from its top plate to VCMR). The sequencer's levels and CLK are
* DC bench sources; two switch states are solved in turn (alter, then a new operating point):
*   state 1, CLK low, taps on (phi1): bank A online and integrating, PGA auto-zeroing with its
*     Cin on bank A's Kelvin taps, bank B in reset on VREFR (top) and VCMR (bottom).
*     Run A: output V(bank A bottom) - V(bank A top): the post script weights its PSD by
*       |2 sin(pi f T)|^2 (correlated double sampling over one period) -> q_int. Run A is
*       repeated with every source's own spectrum (coarser grid), which the post script splits
*       by block: integrator core, control amplifier, RE buffer, the VSET/VREFL/VREFH sources,
*       bias, PGA, banks, the rest (q_int_BLOCK_fc).
*     Run B: output V(bank B bottom) - V(bank B top), just before B leaves reset: what the
*       buffers and switches freeze on it, the whole band -> q_reset (kT/C and buffer excess).
*   state 3, CLK high (phi2): bank A online (the banks are alike), bank B in reset, PGA bottom
*     plates on VCMR/VREFR, taps off. Run C: output V(VOUTP) - V(VOUTN), the whole band, referred to the bank by
*     Cf/Cin -> q_phi2 (PGA OTA and reference buffers in the sample the user takes).
* kT/C of the PGA's sampling at the opening of AZ (kT/Cin a side) is added by the post script,
* at the corner's temperature; it rests on the unit capacitance measured here (AC on the
* replica of levels.inc): Cint = 4 Cu, Cin = 2 Cu, Cf = Cu.
* Left out (the post script says so in its docstring): the correlation of the reference
* buffers' low-frequency noise between the reset's end and phi2 (counted twice, conservative);
* the auto-zero's cancellation of the PGA OTA's 1/f noise in phi2 (counted whole,
* conservative); noise folded by the switching other than the sampled terms above.
*
* The WE sense on INN (every range) holds the interface's voltage against each source down to
* the sweep's lowest frequency, as the clocked integrator holds WE in every window: an AC run of
* this state (tt, VSET driven) showed the interface following VSET by 99.9 % from 0.1 Hz to
* 1 kHz. With the sense off the frozen integrator held WE against Rct only above a few Hz
* (1.4 % at 0.1 Hz, 14 % at 1 Hz, 74 % at 10 Hz), and the estimate read low there
* (doc/failures.md).
* Sweep: 0.1 Hz (1/f before the first CDS null; the post script prints it as f_low_hz, the
* lowest frequency integrated: through Rct a 1/f noise adds charge down to it) to 10 GHz (the
* reset switches' and bank switches' noise across 4 pF rolls off near 1 GHz), 100 points a
* decade. The CDS weight's
* nulls at k/T are narrower than the grid above a few kHz, so the post script integrates the
* weight exactly over each segment of a piecewise-linear PSD (no sampling of the nulls); it
* checks the grid by repeating every integral on every other point (50 a decade) and checks
* that the top decade adds little.
*
* Bench-only elements, each marked: the supply, levels (levels.inc), the cell, the DC level
* sources, the noise input source and the DC servos. The servos are inductors of 1e14 H (a
* short at DC, 6e13 Ohm at 0.1 Hz; with the 4 pF bank the servo's corner is 0.01 Hz, with
* Cf 1 pF 0.016 Hz): they set what the switching sets in steady state and are not seen in
* the sweep. Inductors make no noise (resistor servos of 1e12 Ohm would).
.param ecell = 0
.param nullg = 0
.include cells/readout.spice
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}                 ; bench: supply (noiseless)
* ---- bench: sequencer levels and CLK as DC sources (state 1 first; state 3 by alter)
VCLK CLK 0 0
VONA ONA_L 0 {vdd}
VONB ONB_L 0 0
VPRK PARK_L 0 0
VINJ INJ_L 0 0
VR10 R10U_L 0 0
VR1N R1N_L 0 {vdd}
VG1 GB1_L 0 0
VG2 GB2_L 0 0
VG3 GB3_L 0 0
VTS TEST_L 0 0
* ---- bench cell, resistors noiseless; Iw = 0 (the 1 nA range's noise floor)
XCELL CE RE WE IF randles rnoisy=0
XRO WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD 0 readout
* ---- bench: noise input source (isolated; only the output spectra are used)
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k noisy=0
* ---- bench-only DC servos, 1e14 H (see the head of the deck)
* (1) the online bank holds its reset charge, VCM - VREFL = 0.25 V (Iw = 0): OUTP to WE
*     across whichever bank is online (A in both states)
VSB nsb WE 0.25
LSB nsb XRO.OUTP 1e14
* (2), (3) the OTAs' SC-CMFB nodes need no servo: each OTA's CM keeper (a weak continuous-time
*     loop into the CMFB node) holds its output CM at VCM at DC; the check allows 40 mV on the
*     PGA's output CM and 20 mV on the integrator's
* (4) the PGA's summing nodes in phi2 hold the charge of the auto-zero, which left
*     XP = pga OUTN (pin VOUTP) and XN = pga OUTP (pin VOUTN); in state 1 the AZ
*     switches do the same and the servo carries no current
LXP VOUTP XRO.XP 1e14
LXN VOUTN XRO.XN 1e14
* int_core is simulated extracted (flat): its inner nets are named xota_fp, not xota.fp, in the .nodeset
* .nodeset (tt values; supply-near nodes relative to vdd): Newton fails from the default start
* with the servos in place, gmin stepping and source stepping fail, and the transient op that
* ngspice falls back to never settles through 1e14 H (it left the integrator at the rail)
* phasegen latches its bank, park and injector levels only inside the break window of a rising
* edge (R19), which a DC run never has. Bench: 1 kOhm from each latch output to the level it
* would hold (bank A, no park, no injector) picks that state; in it no current flows in them.
RLA XRO.XPG.ONA_D VDD 1k noisy=0
RLB XRO.XPG.ONB_D 0 1k noisy=0
RLP XRO.XPG.PARK_D 0 1k noisy=0
RLI XRO.XPG.INJ_D 0 1k noisy=0
.nodeset v(we)=0.40 v(re)=0.404 v(ce)=0.404 v(if)=0.404 v(xcell.sol)=0.404
+ v(xro.outp)=0.65 v(xro.outn)=0.648 v(xro.ta)=0.40 v(xro.tn)=0.40 v(xro.tp)=0.65
+ v(xro.xint.cmfb)=0.708 v(xro.xint.xota_fp)=0.303 v(xro.xint.xota_fn)=0.303
+ v(xro.xint.xota_tail)=0.951 v(xro.xint.xota_pkp)={vdd-0.348} v(xro.xint.xota_pkn)={vdd-0.348}
+ v(xro.xint.xota_ncn)=0.965 v(xro.xint.xota_ncp)=0.233 v(xro.xint.xota_bp)=0.518
+ v(voutp)=0.6245 v(voutn)=0.6245 v(xro.xp)=0.6245 v(xro.xn)=0.6245 v(xro.xpota.cmc)=0.633
+ v(xro.xpota.xcore.fp)=0.295 v(xro.xpota.xcore.fn)=0.295 v(xro.xpota.xcore.tail)={vdd-0.515}
+ v(xro.xpota.xcore.tpp)={vdd-0.25} v(xro.xpota.xcore.tpn)={vdd-0.25}
+ v(xro.xpota.xcore.vbnc)=0.976 v(xro.xpota.xcore.vbp)=0.680 v(xro.xpota.xcore.vbpc)=0.339
+ v(xro.xctrl.y)=0.552 v(xro.xctrl.d1a)=0.555 v(xro.xctrl.d1b)=0 v(xro.xctrl.t1)=0.875
+ v(xro.xctrl.t2)=0.871 v(xro.xctrl.cz1)=0.552 v(xro.xctrl.innf)=0.40
+ v(xro.xreb.y)=0.551 v(xro.xreb.d1)=0.555 v(xro.xreb.t)=0.875

.control
set noaskquit
* ---------------------------------------------------------------- unit capacitance
* AC on the replica of levels.inc (1 pF unit through 10 Ohm): Cu = |I| / (2 pi f)
op
alter @vcu[acmag] = 1
ac lin 1 1k 1k
let cu = abs(i(vcu)) / (2*pi*1e3)
alter @vcu[acmag] = 0
let cu_pf = cu*1e12
echo "cu_pf = $&cu_pf"
echo "temp_c = $temp"
echo "fs = 1000"
* ---------------------------------------------------------------- state 1: CLK low, phi1
op
let nfail = 0
let vsup = v(vdd)
let hs = vsup/2
set vsupv = "$&vsup"
let icm = ((v(xro.outp) + v(xro.outn))/2 - v(xro.vcm))*1e3
let pcm = ((v(voutp) + v(voutn))/2 - v(xro.vcm))*1e3
let wee = (v(we) - v(vrefl))*1e3
let ree = (v(re) - v(we))*1e3
let bbe = ((v(xro.xbank.xb.bx) - v(xro.tb)) - (v(xro.vcmr) - v(xro.vrefr)))*1e3
let bav = v(xro.xbank.xa.bx) - v(xro.ta)
echo "s1_int_cm_err_mv = $&icm"
echo "s1_pga_cm_err_mv = $&pcm"
echo "s1_we_err_mv = $&wee"
echo "s1_re_err_mv = $&ree"
echo "s1_bankb_err_mv = $&bbe"
echo "s1_banka_v = $&bav"
if abs(icm) > 20 | abs(pcm) > 40
  echo "ERROR: state 1: the integrator's output CM is more than 20 mV off VCM, or the PGA's 40 mV"
  let nfail = nfail + 1
end
if abs(wee) > 5 | abs(ree) > 10
  echo "ERROR: state 1: WE is not held at VREFL, or RE not at WE"
  let nfail = nfail + 1
end
if abs(bbe) > 5
  echo "ERROR: state 1: bank B is not held at its reset level"
  let nfail = nfail + 1
end
echo "state 1 levels: latches $&v(xro.xpg.ona_d) $&v(xro.xpg.onb_d) $&v(xro.xpg.park_d) $&v(xro.xpg.inj_d) park_e $&v(xro.xpg.park_e) pre $&v(xro.pre) az $&v(xro.az) ref $&v(xro.ref) tapa $&v(xro.tapa) rstb $&v(xro.rstb) rsta $&v(xro.rsta) ona $&v(xro.ona) onb $&v(xro.onb) r1n $&v(xro.r1n) r10u $&v(xro.r10u) cmb $&v(xro.cmb)"
if v(xro.pre) > hs | v(xro.az) < hs | v(xro.ref) > hs | v(xro.tapa) < hs | v(xro.rstb) < hs | v(xro.rsta) > hs | v(xro.ona) < hs | v(xro.onb) > hs | v(xro.r1n) < hs | v(xro.r10u) > hs | v(xro.cmb) < hs
  echo "ERROR: state 1: a switch level is not in phi1 with bank A online, B in reset"
  let nfail = nfail + 1
end
if nfail > 0
  echo "ERROR: state 1 operating point failed its checks; no noise run"
  quit 1
end
* run A: the online bank's voltage, own plates, bottom minus top
noise v(xro.xbank.xa.bx, xro.ta) vnin dec 100 0.1 10g
setplot previous
let npts = length(frequency)
let psd = onoise_spectrum*onoise_spectrum
wrdata noise1n_int.txt psd
echo "npts_int = $&npts"
* run A again with each noise source's own output spectrum, 10 points a decade: the post script
* weights them as q_int and sums them by block (the blocks' shares of q_int); binary raw file
noise v(xro.xbank.xa.bx, xro.ta) vnin dec 10 0.1 10g 1
setplot previous
let npts = length(frequency)
set filetype=binary
write noise1n_int_src.raw
echo "npts_src = $&npts"
* run B: bank B's plates at the end of its reset
noise v(xro.xbank.xb.bx, xro.tb) vnin dec 100 0.1 10g
setplot previous
let npts = length(frequency)
let psd = onoise_spectrum*onoise_spectrum
wrdata noise1n_reset.txt psd
echo "npts_reset = $&npts"
* ---------------------------------------------------------------- state 3: CLK high, phi2
alter vclk dc = $vsupv
op
let nfail = 0
let hs = v(vdd)/2
let icm = ((v(xro.outp) + v(xro.outn))/2 - v(xro.vcm))*1e3
let pcm = ((v(voutp) + v(voutn))/2 - v(xro.vcm))*1e3
let wee = (v(we) - v(vrefl))*1e3
let pod = (v(voutp) - v(voutn))*1e3
let aze = v(xro.az)
let rfe = v(xro.ref)
echo "s3_int_cm_err_mv = $&icm"
echo "s3_pga_cm_err_mv = $&pcm"
echo "s3_we_err_mv = $&wee"
echo "s3_pga_out_mv = $&pod"
if abs(icm) > 20 | abs(pcm) > 40
  echo "ERROR: state 3: the integrator's output CM is more than 20 mV off VCM, or the PGA's 40 mV"
  let nfail = nfail + 1
end
if abs(wee) > 5 | abs(pod) > 20
  echo "ERROR: state 3: WE not at VREFL, or the PGA output not near zero"
  let nfail = nfail + 1
end
if aze > hs | rfe < hs | v(xro.tapa) > hs | v(xro.tapb) > hs | v(xro.rstb) < hs | v(xro.rsta) > hs | v(xro.ona) < hs | v(xro.onb) > hs | v(xro.cma) < hs | v(xro.pre) > hs
  echo "ERROR: state 3: a switch level is not in phi2 with bank A online, B in reset"
  let nfail = nfail + 1
end
if nfail > 0
  echo "ERROR: state 3 operating point failed its checks; no noise run"
  quit 1
end
* run C: the PGA output that the user samples
noise v(voutp, voutn) vnin dec 100 0.1 10g
setplot previous
let npts = length(frequency)
let psd = onoise_spectrum*onoise_spectrum
wrdata noise1n_phi2.txt psd
echo "npts_phi2 = $&npts"
.endc
.end
