* ctrl_amp: control amplifier of the potentiostat, two-stage Miller with a differential-difference
* input, CE = A * ((VSET - REB) + (INNF - VREFL)). The WE-sense pair 2 is in the loop on every
* range, so that the cell's interface follows WE and Rct carries none of the signal: INNF is INN
* through a low-pass on 10 uA (46 kHz, R10U high) and 100 nA (4.6 kHz), and INN itself through a
* switch on 1 nA (R1N high). Without it on a range the loop holds RE against VSET alone, WE moves
* by the integrator's input error (Iw * Zin, or V(OUTP) / A over a window) and Rct carries that
* potential as current past the integrator: 0.85 % of the gain on 100 nA at x2 (test100n, tt:
* +1.3 % against +-1 %), 3 to 7 % on 1 nA (test1n, doc/failures.md).
.subckt ctrl_amp VSET REB INN VREFL CE IB EN R1N R10U VDD VSS
* ---------------------------------------------------------------- local inverters
XMEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; logic level: small
XMEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; logic level: minimum
XMRI1 R1NB R1N VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; logic level: small
XMRI2 R1NB R1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; logic level: minimum
* ---------------------------------------------------------------- bias
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; IB diode (2 uA), the unit cell of bias
XMNM NM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 uA into the PMOS diode, same unit
XMNEN VP EN NM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; EN low cuts the PMOS bias line; a few mV at 2 uA
XMPD VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; PMOS diode VP, W/L 8: low overdrive, so the tails keep headroom
XMPEN VP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; EN low: VP to VDD, tails and output source off; small
CwVP VP VDD 50f $ estimated wire load
* ---------------------------------------------------------------- pair 1 (VSET +, REB -)
XMT1 T1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=4 ad=116 as=116 pd=800.58 ps=800.58  ; tail, W/L 100 of the diode's 8 (27.6 uA at tt); the twin of XMT2, L=4 so the tails stay equal while VSET moves T1 (equal gm in both pairs: the WE sense cancels WE's offset)
XM1A YP1 VSET T1 T1 sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58  ; 1000 um2 for 1/f and offset; W/L 160: moderate-weak inversion (0.23 mS), low Vsg for headroom at both ends of VSET; well on the source
XM1B D1A REB T1 T1 sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58  ; as XM1A
* ---------------------------------------------------------------- pair 2 (INNF +, VREFL -)
* Its drains meet Y and D1B as pair 1's meet Y and D1A, on every range, with nothing in series.
XMT2 T2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=4 ad=116 as=116 pd=800.58 ps=800.58  ; as XMT1, nothing in series (a drop there lowered this pair's gm)
XM2A YP2 INNF T2 T2 sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58  ; as XM1A
XM2B D1B VREFL T2 T2 sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58  ; as XM1A
* WE sense (R15): RF into CF on 10 uA and 100 nA. On 10 uA (R10U high) XMRS shorts RF2 and the
* corner is about 46 kHz (R20, R23): 17 times under the 800 kHz switching it averages, and after
* the park or a step the interface settles ten times faster than with 4.6 kHz. On 100 nA the
* whole RF keeps 4.6 kHz, 22 times under its 100 kHz switching (R15). On 1 nA (R1N high) RF's
* far end opens and XMS1A/B put INN straight onto INNF: any resistor there would set the
* interface's noise, sqrt(4kT RF) across Rct in every window (the 0.86 MOhm RF gave 3.3 fC, the
* 86 kOhm RF1 alone 1.5 fC, noise1n tt), and the loop keeps its margin with the 1 nA range's
* input impedance (stabpstat). CF then hangs on INN, where it lowers the integrator's bandwidth
* as the band-limit load does. EN low (test mode, loop off): the path opens and CF is held on
* VREFL, near INN, for the return (CF left on INN settled to test mode's own INN level with 35 us,
* a charge drawn from the summing node that the test reads carried for 20 windows at 100 kHz).
* Every switch of this path sits in an isolated p-well (deep n-well) tied to VREFL, so its
* junctions see the few mV between INN and VREFL and leak nothing into WE: with the p-well on
* VSS the five on INN on 1 nA (0.4 V across each junction, about 1 pA a device at 70 C, fast
* corner) raised we_leakage from 19.6 to 24.0 pA (leak, ff_hot).
XRF INN WF1 VSS sky130_fd_pr__res_high_po_0p35 l=86  ; RF1, 86 kOhm with CF: 46 kHz; high_po (a DC path); INN sees only its end
XRF2 WF1 WF VSS sky130_fd_pr__res_high_po_0p35 l=774  ; RF2, 0.77 MOhm: with RF1 0.86 MOhm, 4.6 kHz on 100 nA
XMRS WF1 R10U WF VREFL sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; R10U high shorts RF2: a few kOhm against 86 kOhm at 0.4 V; carries no DC current
XMSF WF R1NB WFE VREFL sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; carries no DC current: minimum, for little charge into INN
XMSE WFE EN INNF VREFL sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; EN low opens the path too; in series with XMSF, as small (no DC current)
XMS1A INN R1N WS1 VREFL sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 nA: INN onto INNF; about 0.3 kOhm at 0.4 V (4 nV/rtHz with XMS1B), no DC current; 2 fC of channel charge, only at a range change
XMS1B WS1 EN INNF VREFL sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; EN low (test mode) opens it, as XMSE; as XMS1A
XMSRE INNF ENB VREFL VREFL sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; holds CF on VREFL in test mode (EN low): minimum
XCF INNF VSS sky130_fd_pr__cap_mim_m3_1 W=141 L=141  ; 40 pF: with RF1 46 kHz, with RF1 + RF2 4.6 kHz; kept large against pair 2's gate capacitance on INNF
* ---------------------------------------------------------------- mirror loads
* One mirror a pair, summed at Y.
XMM1A D1A D1A S1A VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; W/L 120: low Vgs (D1A 0.50 V at tt), so VSET may go to 0.30 V at ff 70 C; 480 um2 (1/f, offset)
XMM2A Y D1A S2A VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; as XMM1A
XRM1A S1A VSS VSS sky130_fd_pr__res_high_po_2p85 l=42  ; 4.9 kOhm, 68 mV: cuts the mirror's 1/f and Vt mismatch by 1 + gm*R = 2.6, and leaves headroom; 2.85 um wide for matching
XRM2A S2A VSS VSS sky130_fd_pr__res_high_po_2p85 l=41.8  ; as XRM1A, 0.5 % less: the output's Vds is RY's drop under the diode's (its lower current: 0.26 mV of offset without)
XMM1B D1B D1B S1B VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; as XMM1A
XMM2B Y D1B S2B VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; as XMM1A
XRM1B S1B VSS VSS sky130_fd_pr__res_high_po_2p85 l=42  ; as XRM1A
XRM2B S2B VSS VSS sky130_fd_pr__res_high_po_2p85 l=41.8  ; as XRM2A
* The "+" drains reach Y through RY1, RY2, copies of the degeneration at the same current: with
* XMN2 at the mirror's current density, both halves of each pair sit at D1's level at every corner.
XRY1 YP1 Y VSS sky130_fd_pr__res_high_po_2p85 l=42  ; as XRM1A
XRY2 YP2 Y VSS sky130_fd_pr__res_high_po_2p85 l=42  ; as XRM1A
XMYOFF Y ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; EN low: Y to VSS (output NMOS off); weak
CwY Y VSS 30f $ estimated wire load
* ---------------------------------------------------------------- second stage
XMN2 CE Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=364 L=2 ad=105.56 as=105.56 pd=728.58 ps=728.58  ; W/L 182 at 34 uA: the mirror's Vgs (its body effect included), so Y tracks D1 less RY's drop; weak inversion, 0.78 mS: Y moves +12 and -16 mV when CE sinks and sources 10 uA
XMP2 CE VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; 34 uA (W/L 120, 15 diodes): sinks or sources 10 uA + E/Rct with margin
* One compensation on every range: Miller 50 pF with a nulling resistor whose zero gives back
* the lag of the cell's Cdl pole-zero pair and of re_buf (stabpstat: 68 deg or more, both modes).
XCC1 CZ1 CE sky130_fd_pr__cap_mim_m3_1 W=158 L=158  ; 50 pF: crossover 0.4 MHz with the cell
XRZ1 Y CZ1 VSS sky130_fd_pr__res_high_po_0p35 l=5  ; 5.9 kOhm (longer crossed again near 5 MHz with a high Zin, shorter lost margin at ff)
CwCE CE VSS 100f $ estimated wire load
.ends ctrl_amp
