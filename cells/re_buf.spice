* re_buf: unity buffer of the reference electrode, drives the DDA's REB gate (pair 1 of ctrl_amp).
* Two-stage Miller; RE (non-inverting) drains into the gain node Y, OUT into the mirror diode D1.
* EN low: tail and output source off, Y to VSS: OUT high-Z.
.subckt re_buf RE OUT IB EN VDD VSS
XMEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* IB: 2 uA into the NMOS-lvt unit diode
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS bias line VP (2 uA diode, W/L 8: low overdrive for the tail); cut and pulled up when EN low
XMNM NM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNEN VP EN NM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPEN VP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwVP VP VDD 50f $ estimated wire load
* tail 25 uA (W/L 100 = 12.5 diodes): 12.5 uA a device, gm about 0.4 mS, 6 nV/rtHz a device
XMT T VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.58 ps=400.58
* input pair: 1000 um2 PMOS-lvt each (1/f and sigma(Vos) <= 1.5 mV), W/L 160 (weak inversion),
* n-well on the source (headroom with RE at 0.95 V and VDD 1.62 V)
XM1 Y RE T T sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58
XM2 D1 OUT T T sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58
* mirror NMOS-lvt 480 um2, W/L 120 (low Vgs: D1 near 0.55 V, so RE may go to 0.30 V), degenerated
* by 8 kOhm poly (0.1 V at 12.5 uA): the devices' 1/f and Vt mismatch are cut by 1 + gm*R
XMM1 D1 D1 S1 VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
XMM2 Y D1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRM1 S1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=7
XRM2 S2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=7
XMYOFF Y ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
CwY Y VSS 30f $ estimated wire load
* second stage: 16 uA (W/L 64 = 8 diodes) into the REB gate (1000 um2, a few pF); NMOS-lvt
* common source, W/L 12 for Vgs near D1's level, 108 um2 for its 1/f
XMN2 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMP2 OUT VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=2 ad=37.12 as=37.12 pd=256.58 ps=256.58
* Miller 10 pF (MIM 71 x 71 um): crossover about 3 MHz, under the output pole on the REB gate
* and ten times the control loop's; nulling resistor near 1/gm2
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 W=71 L=71
XRZ Y CZ VSS sky130_fd_pr__res_high_po_0p35 l=5
CwO OUT VSS 100f $ estimated wire load (route to the DDA's REB gate)
.ends re_buf
