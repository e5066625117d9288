* re_buf: unity buffer of the reference electrode, drives the DDA's REB gate (pair 1 of ctrl_amp).
* Ports (doc/blocks.md): RE OUT IB EN VDD VSS
*
* Two-stage Miller: PMOS-lvt pair 1000 um2 per device (sigma(Vos) target 1.5 mV), tail 8 uA,
* NMOS-lvt mirror, NMOS common-source second stage 16 uA with a PMOS-lvt source, Miller 3.6 pF with
* a nulling resistor. RE (non-inverting) drains into the gain node Y, OUT into the mirror diode.
* gm1 about 45 uS: GBW about 2 MHz; the load (REB gate, about 5 pF) puts the output pole near
* 8 MHz. EN low: tail and output source off, Y to VSS: OUT high-Z.
* Current: 2 (IB diode) + 2 (PMOS bias) + 8 (tail) + 16 (output) = 28 uA.
.subckt re_buf RE OUT IB EN VDD VSS
XMEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* IB: 2 uA into the NMOS-lvt unit diode
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS bias line VP (2 uA unit diode); cut and pulled up when EN low
XMNM NM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNEN VP EN NM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPEN VP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwVP VP VDD 50f $ estimated wire load
* tail 8 uA: four PMOS-lvt unit cells
XMT1 T VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 T VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 T VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT4 T VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: 1000 um2 PMOS-lvt each, W/L 40 (weak inversion, headroom with RE at 0.83 V, 1.62 V)
* RY: res_high_po 20.5 um (about 23 kOhm) between the RE device's drain and Y, so that
* both pair devices see the same Vds (D1 sits 72 mV over Y, the output NMOS's Vgs at 16 uA):
* without it the buffer had 0.47 mV of systematic offset
XRY YP Y VSS sky130_fd_pr__res_high_po_0p35 l=20.5
XM1 YP RE T VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
XM2 D1 OUT T VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58
* mirror load NMOS-lvt, 100 um2 (its mismatch adds to the offset)
XMM1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM2 Y D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYOFF Y ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
CwY Y VSS 30f $ estimated wire load
* second stage: 16 uA (8 units' W/L), NMOS-lvt common source, gm2 about 0.3 mS
XMN2 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 OUT VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Miller 3.6 pF (MIM 42 x 42 um) and nulling resistor 3.4 kOhm (about 1/gm2)
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 W=42 L=42
XRZ Y CZ VSS sky130_fd_pr__res_high_po_0p35 l=2
CwO OUT VSS 100f $ estimated wire load (route to the DDA's REB gate)
.ends re_buf
