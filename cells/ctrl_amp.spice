* ctrl_amp: control amplifier of the potentiostat, two-stage Miller with a differential-difference
* input, CE = A * ((VSET - REB) + (INNF - VREFL)), INNF being INN through a low-pass: 46 kHz on
* the 10 uA range (R10U high), 4.6 kHz on 100 nA. The WE-sense pair 2 is in the loop on 10 uA and
* 100 nA; on 1 nA (R1N high) the loop servoes REB to VSET alone (R11). It stays in on 100 nA
* although review R23 asks it out: without it the interface sits Iw * Zin off WE (Zin about
* 8.5 kOhm at x2, 35 kOhm at x16), and Rct carries Iw * Zin / Rct of the current past the
* integrator, 0.85 % of the gain at x2 with the bench's 1 MOhm (test100n, tt: +1.3 % against
* +-1 %, doc/failures.md).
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
* Its tail is never switched: R1N high (1 nA) steers its two drain currents from Y and D1B to
* VSS, so the pair leaves the loop while its tail, sources and gates stay where they are.
XMT2 T2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=4 ad=116 as=116 pd=800.58 ps=800.58  ; as XMT1, nothing in series (a drop there lowered this pair's gm)
XM2A Y2 INNF T2 T2 sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58  ; as XM1A
XM2B D2 VREFL T2 T2 sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58  ; as XM1A
XMSY Y2 R1NB YP2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pair 2 into Y (R1N low): a few mV in the drain, outside the gm
XMSD D2 R1NB D1B VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pair 2 into its mirror (R1N low), the twin of XMSY
XMOY Y2 R1N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; R1N high: the current to VSS; as XMSY
XMOD D2 R1N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; R1N high: the current to VSS; as XMSY
* WE sense low-pass (R15): RF into CF. R1N high (1 nA) opens RF's far end, so that
* RF's noise no longer reaches INN through CF (its kT/C, 0.4 fC, would land in every 1 nA
* window), and holds CF on VREFL, near INN, for the return. EN low (test mode, loop off) does the
* same: CF left on INN settled to test mode's own INN level with RF*CF (35 us with the 0.86 MOhm
* RF of then), a charge drawn from the summing node that the test reads carried for 20 windows
* at 100 kHz. On 10 uA (R10U high) XMRS shorts RF2 and the corner is about 46 kHz (R20, R23):
* still 17 times under the 800 kHz switching it averages, and after the park or a step the
* interface settles ten times faster than with 4.6 kHz. On 100 nA the whole RF keeps 4.6 kHz,
* 22 times under its 100 kHz switching (R15).
XRF INN WF1 VSS sky130_fd_pr__res_high_po_0p35 l=86  ; RF1, 86 kOhm with CF: 46 kHz; high_po (a DC path); INN sees only its end
XRF2 WF1 WF VSS sky130_fd_pr__res_high_po_0p35 l=774  ; RF2, 0.77 MOhm: with RF1 0.86 MOhm, 4.6 kHz on 100 nA
XMRS WF1 R10U WF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; R10U high shorts RF2: a few kOhm against 86 kOhm at 0.4 V; carries no DC current
XMSF WF R1NB WFE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; carries no DC current: minimum, for little charge into INN
XMSE WFE EN INNF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; EN low opens the path too; in series with XMSF, as small (no DC current)
XMSR INNF R1N VREFL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; holds CF on VREFL: minimum
XMSRE INNF ENB VREFL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; the same in test mode (EN low): as XMSR
XCF INNF VSS sky130_fd_pr__cap_mim_m3_1 W=141 L=141  ; 40 pF: with RF1 46 kHz, with RF1 + RF2 4.6 kHz; kept large against pair 2's gate capacitance on INNF
* ---------------------------------------------------------------- mirror loads
* One mirror a pair, summed at Y: pair 1's keeps its current and level whether pair 2 is in or out.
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
