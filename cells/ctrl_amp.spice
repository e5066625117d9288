* ctrl_amp: control amplifier of the potentiostat, two-stage Miller, differential-difference input.
* Ports (doc/blocks.md): VSET REB INN VREFL CE IB EN R1N VDD VSS
*
* CE = A * ((VSET - REB) + (INN - VREFL)): pair 1 (VSET +, REB -), pair 2 (INN +, VREFL -); each
* pair sits near zero differential input whatever E = VSET - VREFL. The "+" devices (VSET, INN)
* drain into the gain node Y, the "-" devices (REB, VREFL) into the mirror diode D1; the NMOS
* common-source second stage inverts, so VSET up -> CE up, REB up -> CE down.
* Tails 0.5 uA per pair (gm about 7 uS per device), Cc 20 pF -> loop crossover about 50 kHz,
* under the cell's Cdl pole (2 kOhm x 200 pF, 400 kHz), on every range: one compensation, no
* switching on R1N (R11). Switching the tails on R1N moved pair 2's tail node, whose 1000 um2
* gate kicked INN by 45 mV at the change to the 1 nA range; the integrator then saturated and
* the cell's Cdl took the slow loop's error (chain3: -10.9 % on 1 nA). The R1N port is kept for
* the top's wiring and not used.
* The pairs' "-" drains reach the mirror diode through RD1 (0.5 uA x about 130 kOhm), so that
* they sit at the level of Y (the output NMOS's Vgs at 30 uA) and both halves of each pair see
* the same Vds: without it Y sat 63 mV over D1 and the DDA had 1.2 mV of systematic offset.
* EN low: tails, the PMOS bias line and the output stage off, Y pulled to VSS: CE high-Z.
* Current: 2 (IB diode) + 2 (PMOS bias) + 1 (pairs) + 30 (output) = 35 uA.
.subckt ctrl_amp VSET REB INN VREFL CE IB EN R1N VDD VSS
* ---------------------------------------------------------------- local inverters
XMEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---------------------------------------------------------------- bias
* IB: 2 uA into the NMOS-lvt diode (unit cell W=8 L=4, as in bias)
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS bias line VP: 2 uA through a PMOS-lvt unit diode; MNEN cuts it when EN low, MPEN pulls VP up
XMNM NM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNEN VP EN NM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPEN VP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwVP VP VDD 50f $ estimated wire load
* ---------------------------------------------------------------- pair 1 (VSET +, REB -)
* tail 0.5 uA: 0.05 uA (W/L 1/20 of the unit's 2) plus 0.45 uA (W/L 0.45), both from VP
XMT1A T1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1B T1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.8 L=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
* 1000 um2 PMOS-lvt each (sigma(Vos) target 1.5 mV; W/L 40 for weak inversion and headroom at 0.95 V)
XM1A Y VSET T1 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
XM1B D1R REB T1 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
* ---------------------------------------------------------------- pair 2 (INN +, VREFL -)
XMT2A T2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2B T2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.8 L=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XM2A Y INN T2 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
XM2B D1R VREFL T2 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
* ---------------------------------------------------------------- mirror load, NMOS-lvt 100 um2 (matching)
* RD1: res_high_po 116 um (about 130 kOhm): D1R 65 mV over D1, level with Y at tt (pstat op)
XRD1 D1R D1 VSS sky130_fd_pr__res_high_po_0p35 l=116
XMM1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM2 Y D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* EN low: Y to VSS (output NMOS off)
XMYOFF Y ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
CwY Y VSS 30f $ estimated wire load
* ---------------------------------------------------------------- second stage
* NMOS-lvt common source, 30 uA from a PMOS-lvt source (W/L 30 = 15 units): sinks or sources
* +-10 uA + E/Rct with margin; gm2 about 0.5 mS (output pole over the cell's 200 pF)
XMN2 CE Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 CE VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Miller capacitor 20 pF (MIM 100 x 100 um) with a nulling resistor (3.4 kOhm, about 1/gm2)
XCC1 CZ1 CE sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XRZ1 Y CZ1 VSS sky130_fd_pr__res_high_po_0p35 l=2
CwCE CE VSS 100f $ estimated wire load
.ends ctrl_amp
