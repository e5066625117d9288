* ctrl_amp: control amplifier of the potentiostat, two-stage Miller, differential-difference input.
* Ports (doc/blocks.md): VSET REB INN VREFL CE IB EN R1N VDD VSS
*
* CE = A * ((VSET - REB) + (INN - VREFL)): pair 1 (VSET +, REB -), pair 2 (INN +, VREFL -); each
* pair sits near zero differential input whatever E = VSET - VREFL. The "+" devices (VSET, INN)
* drain into the gain node Y, the "-" devices (REB, VREFL) into the mirror diode D1; the NMOS
* common-source second stage inverts, so VSET up -> CE up, REB up -> CE down.
* Normal: tails 0.5 uA per pair (gm about 7 uS per device), Cc 20 pF -> loop crossover about 50 kHz,
* under the cell's Cdl pole (2 kOhm x 200 pF, 400 kHz). R1N high (1 nA range): tails drop to
* 0.05 uA per pair and a further 60 pF Miller capacitor is switched in: crossover about 1.5 kHz.
* EN low: tails, the PMOS bias line and the output stage off, Y pulled to VSS: CE high-Z.
* Current, normal: 2 (IB diode) + 2 (PMOS bias) + 1 (pairs) + 30 (output) + 0.5 (Y replica) = 36 uA.
.subckt ctrl_amp VSET REB INN VREFL CE IB EN R1N VDD VSS
* ---------------------------------------------------------------- local inverters
XMEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRI1 R1NB R1N VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRI2 R1NB R1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---------------------------------------------------------------- bias
* IB: 2 uA into the NMOS-lvt diode (unit cell W=8 L=4, as in bias)
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS bias line VP: 2 uA through a PMOS-lvt unit diode; MNEN cuts it when EN low, MPEN pulls VP up
XMNM NM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNEN VP EN NM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPEN VP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwVP VP VDD 50f $ estimated wire load
* switched tail gate VPT: VP when R1N low, VDD when R1N high (the 0.45 uA tail parts go off)
XMST1 VPT R1N VP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST2 VPT R1NB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---------------------------------------------------------------- pair 1 (VSET +, REB -)
* tail: always-on 0.05 uA (W/L 1/20 of the unit's 2) plus 0.45 uA switched (W/L 0.45)
XMT1A T1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1B T1 VPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.8 L=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
* 1000 um2 PMOS-lvt each (sigma(Vos) target 1.5 mV; W/L 40 for weak inversion and headroom at 0.95 V)
XM1A Y VSET T1 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
XM1B D1 REB T1 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
* ---------------------------------------------------------------- pair 2 (INN +, VREFL -)
XMT2A T2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2B T2 VPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.8 L=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XM2A Y INN T2 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
XM2B D1 VREFL T2 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
* ---------------------------------------------------------------- mirror load, NMOS-lvt 100 um2 (matching)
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
* R1N: extra Miller capacitor 60 pF (MIM 173 x 173 um), switched on the Y side; when off its plate
* sits on YREF, a replica of Y's level, so that switching it in kicks Y little
XCC2 CZ2 CE sky130_fd_pr__cap_mim_m3_1 W=173 L=173
XMS2 CZ2 R1N Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 CZ2 R1NB YREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* YREF: MN2 replica at 1/60 of its current density ratio (0.5 uA, W/L 4/3 against 80)
XMYR1 YREF YREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYR2 YREF VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwCE CE VSS 100f $ estimated wire load
.ends ctrl_amp
