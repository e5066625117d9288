* re_buf: unity buffer of the reference electrode into the DDA's REB gate; two-stage Miller.
.subckt re_buf RE OUT IB EN VDD VSS
XMEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; logic level: small
XMEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; logic level: minimum
* ---------------------------------------------------------------- bias
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; IB diode (2 uA), the unit cell of bias
XMNM NM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 uA into the PMOS diode, same unit
XMNEN VP EN NM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; EN low cuts the PMOS bias line; a few mV at 2 uA
XMPD VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; PMOS diode VP, W/L 8: low overdrive, so the tail keeps headroom
XMPEN VP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; EN low: VP to VDD, tail and output source off; small
CwVP VP VDD 50f $ estimated wire load
* ---------------------------------------------------------------- input pair
XMT T VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=4 ad=116 as=116 pd=800.58 ps=800.58  ; tail, W/L 100 of the diode's 8 (27.6 uA at tt): about 14 uA a device for white noise; L=4 for output resistance
XM1 YP RE T T sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58  ; 1000 um2 for 1/f and offset; W/L 160: moderate-weak inversion, low Vsg for headroom at both ends of RE; well on the source
XM2 D1 OUT T T sky130_fd_pr__pfet_01v8_lvt W=400 L=2.5 ad=116 as=116 pd=800.58 ps=800.58  ; as XM1
* ---------------------------------------------------------------- mirror load
XMM1 D1 D1 S1 VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; W/L 120: low Vgs (D1 0.50 V at tt), so RE may go to 0.30 V at ff 70 C; 480 um2 (1/f, offset)
XMM2 Y D1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; as XMM1
XRM1 S1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=42  ; 4.9 kOhm, 68 mV: cuts the mirror's 1/f and Vt mismatch by 1 + gm*R = 2.6, and leaves headroom; 2.85 um wide for matching
XRM2 S2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=41.8  ; as XRM1, 0.5 % less: the output's Vds is RY's drop under the diode's (its lower current: 0.26 mV of offset without)
* RY: a copy of the degeneration at the same current between the RE device and Y; with XMN2 at
* the mirror's current density both pair devices sit at D1's level at every corner.
XRY YP Y VSS sky130_fd_pr__res_high_po_2p85 l=42  ; as XRM1
XMYOFF Y ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; EN low: Y to VSS (output NMOS off); weak
CwY Y VSS 30f $ estimated wire load
* ---------------------------------------------------------------- second stage
XMN2 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=194 L=2 ad=56.26 as=56.26 pd=388.58 ps=388.58  ; W/L 97 at 18 uA: the mirror's Vgs (its body effect included), so Y tracks D1 less RY's drop
XMP2 OUT VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=2 ad=37.12 as=37.12 pd=256.58 ps=256.58  ; 18 uA (W/L 64, 8 diodes) into the REB gate, a few pF
* Miller: crossover 3 to 3.8 MHz (stabrebuf), some eight times the control loop's, under the
* output pole on the REB gate.
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 W=71 L=71  ; 10 pF
XRZ Y CZ VSS sky130_fd_pr__res_high_po_0p35 l=5  ; 5.9 kOhm, near 1/gm2 (2.4 kOhm) + margin: zero above the crossover
CwO OUT VSS 100f $ estimated wire load (route to the DDA's REB gate)
.ends re_buf
