int_tb: integrator (int_core + int_banks) alone, 10 uA range at 800 kHz, Iw = 10 uA through the cell
* What it measures: the change of the voltage across the online bank A, V(BX) - V(TX) at its own plates
* (where the PGA's Kelvin taps sense it), from the moment its reset opens (RSTA off, reset level
* VCMR - VREFR) to the moment its taps open (the sample), in the third window (bank A's second turn);
* bank_err_pct = 100 * (dv / (Iw * Tint / 50 pF) - 1), Tint = T - t_gap, t_gap = 4.5 ns - 0.3 ns.
* Nominal 50 pF: at ss_cold and ff_hot the MIM corner (about +-11 %) shows in the figure.
* Timing (doc/blocks.md, typical delays) from bench pulses with 1 ns edges standing for phasegen:
* CLK rising at n*T: TAPx off +0.5 ns, RSTy off +1.5 ns, ONx off +2.5 ns, ONy on +4.5 ns, RSTx on +6.5 ns;
* CLK falling (T/2): TAPy on +60 ns. SC-CMFB: CMA in the first half, CMB in the second, 10 ns apart.
* No injection (ITN low, injector top held at VREFR). DC start: bench servos through 1e12 H (OUTP
* 0.25 V above INN; CMFB node at VBN + CM - VCM) set the op with both banks in reset; they carry no
* current in the transient (1e12 H). Iw steps from 0 to 10 uA at 1 ns, after the op.
* Also printed: out_diff_v and out_cm_dev_mv, the outputs' difference and their CM less VCM at the
* end of that window (full scale, 0.25 V on the bank), 0.5 ns before the swap.

.param vrefl=0.40 vcm=0.65 T=1.25u iw=10u
.param tgap=4.2n cbank=50p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefl nrefl 0 {vrefl}
Rrefl nrefl inp 100            ; bench: VREFL pin source, 100 Ohm
Vvcm vcm 0 {vcm}               ; bench: VCM from the divider (quiet)
Vvcmr nvcmr 0 {vcm}            ; bench: VCMR class-AB buffer
Rvcmr nvcmr vcmr 20            ; bench: its output impedance
Vvrefr nvrefr 0 {vrefl}        ; bench: VREFR class-AB buffer
Rvrefr nvrefr vrefr 20         ; bench: its output impedance
Ib vdd ib 2u                   ; bench: 2 uA into IB
Vr10u r10u 0 {vdd}             ; 10 uA range: 50 pF banks
Vr1n r1n 0 0                   ; band-limit load off
Vitn itn 0 0                   ; injector off INN
* phasegen stand-ins (1 ns edges). Bank A online in windows 0, 2, ...; bank B in 1, 3, ...
Vona ona 0 pulse(0 {vdd} 4.5n 1n 1n {T-3n} {2*T})
Vonb onb 0 pulse(0 {vdd} {T+4.5n} 1n 1n {T-3n} {2*T})
Vrsta rsta 0 pulse({vdd} 0 1.5n 1n 1n {T+4n} {2*T})
Vrstb rstb 0 pulse({vdd} 0 {T+1.5n} 1n 1n {T+4n} {2*T})
Vtapa tapa 0 pulse(0 {vdd} {T/2+60n} 1n 1n {T/2-60.5n} {2*T})
Vtapb tapb 0 pulse(0 {vdd} {1.5*T+60n} 1n 1n {T/2-60.5n} {2*T})
Vcma cma 0 pulse(0 {vdd} 10n 1n 1n {T/2-22n} {T})
Vcmb cmb 0 pulse(0 {vdd} {T/2+10n} 1n 1n {T/2-22n} {T})

xdut inp inn outp outn ta tb ti vcm vcmr ib ona onb itn cma cmb vdd vss int_core  ; SC-CMFB refreshed from VCMR, as in readout
xbk outp outn ta tb tp tn vcmr vrefr ona onb rsta rstb tapa tapb vss r10u r1n vdd vss int_banks
* next stages and the cell
Cinj ti vrefr 1p               ; bench: injector Ctest, its bottom on a reference
Rir ti vrefr 1k                ; bench: injector top held at VREFR (IR)
Cgate_dda inn vss 5p           ; bench: control amplifier's WE-sense gate
Cpga_p tp vcmr 2p              ; bench: PGA Cin (x2) from the P tap, held between samples
Cpga_n tn vrefr 2p             ; bench: PGA Cin (x2) from the N tap
Cdl inn nif 200p               ; bench cell: double layer
Rct inn nif 1meg               ; bench cell: charge transfer
Iiw inn nif pwl(0 0 1n {iw})   ; bench cell: Iw out of WE into the cell
Rs nif nsol 1k                 ; bench cell: solution resistance
Rce nsol nce 1k                ; bench cell: counter-electrode side
Vce nce 0 {vrefl}              ; bench: CE held by the control amplifier (quiet)
* bench-only DC servos for the operating point (see the header)
Lsrv outp nsr 1e12
Vsrv nsr inn 0.25
Bcm ncm 0 v = v(ib) + (v(outp)+v(outn))/2 - v(vcm)
Lcm ncm xdut.cmfb 1e12
.nodeset v(ib)=0.75 v(xdut.cmfb)=0.75 v(outp)=0.65 v(outn)=0.65 v(inn)=0.4

.save v(outp) v(outn) v(inn) v(ta) v(tb) v(xbk.xa.bx) v(xbk.xb.bx) v(tp) v(tn)
.control
tran 0.25n 5u
let vba = v(xbk.xa.bx) - v(ta)
let vinn = v(inn)
let ts = 2*1.25u + 1.5n
let te = 3*1.25u + 0.5n
let vs = -1
let ve = -1
meas tran vs find vba at=2.5015e-6
meas tran ve find vba at=3.7505e-6
meas tran innmin min vinn from=2.5e-6 to=3.75e-6
meas tran innmax max vinn from=2.5e-6 to=3.75e-6
* output CM at full scale: the end of the window, 0.5 ns before the swap (R16)
let vop = -1
let von = -1
meas tran vop find v(outp) at=3.7495e-6
meas tran von find v(outn) at=3.7495e-6
if (vs > 0) & (ve > 0)
  let dv = ve - vs
  let dvx = 10u*(1.25u - 4.2n)/50p
  let bank_err_pct = 100*(dv/dvx - 1)
  let inn_pp_mv = 1000*(innmax - innmin)
  echo "info: bank A reset level $&vs V, end $&ve V, change $&dv V against $&dvx V"
  echo "bank_err_pct = $&bank_err_pct"
  echo "inn_pp_mv = $&inn_pp_mv"
  if (vop > 0) & (von > 0)
    let out_diff_v = vop - von
    let out_cm_dev_mv = 1000*((vop + von)/2 - 0.65)
    echo "info: at the end of the window OUTP $&vop V, OUTN $&von V"
    echo "out_diff_v = $&out_diff_v"
    echo "out_cm_dev_mv = $&out_cm_dev_mv"
  else
    echo "error: output CM not measured"
  end
else
  echo "error: bank voltage not measured"
end
.endc
.end
