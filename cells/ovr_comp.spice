* fathomreadout: ovr_comp, the over-range comparator on the integrator's output (R6).
*
* Ports: OUTP OUTN (integrator outputs, around VCMR 0.65 V), VREFH VREFL (bench levels 0.90 and
* 0.40 V), CLK (the macro's clock pin, 0 / VDD), OVR (over-range, held), VDD VSS.
*
* Function. Two continuous differential-difference comparators,
*   U: OUTP - OUTN > k * (VREFH - VREFL)      L: OUTN - OUTP > k * (VREFH - VREFL),
* k = 1.2 (0.6 V differential at the bench levels: OUTP at 0.95 / 0.35 V when OUTN mirrors it
* about 0.65 V), feed a flip-flop that takes "U or L" at CLK's rising edge (the end of an
* integration window) and holds it as OVR until the next rising edge, where the sequencer
* samples it. CLK is buffered inside.
*
* Why the ratio is a size ratio. Each comparator's four PMOS-lvt inputs share one source node,
* here VDD itself. In saturation a device passes K W (u - Vg)^2 (u = VDD - |Vt|), so branch X
* (OUTP of width Wa, VREFL of width Wb) minus branch Y (OUTN of Wa, VREFH of Wb) is
*   2 K (u - Vcm) [Wa (OUTN - OUTP) + Wb (VREFH - VREFL)]
* when both pairs sit at the same common mode Vcm (0.65 V): the square terms cancel and u, i.e.
* VDD and the corner's Vt, drops out. The threshold is OUTP - OUTN = (Wb / Wa) (VREFH - VREFL):
* a width ratio on devices of one L, resting on VREFH - VREFL only. Long devices (L = 16 um)
* keep the law close to the square law: from one device's I-V (tt, sources at 1.62, 1.8 and
* 1.98 V, drain 0.9 V) the current differences of the two pairs at the threshold are in the
* ratio 1.214, 1.200 and 1.191. With the outputs' common mode CMo apart from the references'
* CMr the threshold scales by (u - CMr) / (u - CMo): 10 mV apart moves it by about 1.3 % at
* 1.8 V. OUTP/OUTN sit at VCMR, the buffered midpoint of VREFL and VREFH, as the references do.
*
* Why continuous and not a dynamic latch: a dynamic differential-difference latch was built
* first (doc/failures.md). Its inputs conduct one after the other as the tail node rises
* (the 0.4 V gates long before the 0.9 V ones), which moved the threshold by about 0.15 V,
* and its 0.1 ns decision was simulated wrongly at any time step above about 0.2 ns, which a
* whole-macro deck can't afford. Here the comparison is static and slow (microseconds) and the
* flip-flop only samples a settled logic level, so nothing is decided inside a time step, and
* nothing at the strobe moves the inputs: OUTP/OUTN see gates whose channels never switch, and
* the flip-flop's kick stops at the comparators' output nodes (two gain stages away).
*
* Current: the inputs draw about 2 uA a comparator at tt (from the I-V above: 0.9 + 0.1 uA on
* the Wa pair, 1.2 * (0.8 + 0.14) uA on the Wb pair), about 4 uA for both, about 7 uW at 1.8 V;
* the logic draws none when CLK sits at a rail (ovrcomp bench prints both). The outputs swing
* to VDD and VSS (a branch that wins pulls its output to VDD, the mirror pulls the loser's to
* VSS), so the logic gates see full levels and draw no static current.
* Offset: 8 um2 inputs, about 2 mV per device for a PMOS-lvt Avt of about 5 mV um, about 4 mV
* on OUTP - OUTN for the four, against a window 50 mV beyond full scale on OUTP.

* ---------------------------------------------------------------- logic gates
* inverter: minimum NMOS, PMOS twice as wide
.subckt ovr_comp_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* NAND2: series NMOS doubled in width
.subckt ovr_comp_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* transmission gate, on while C is high (CB low)
.subckt ovr_comp_tg A B C CB VDD VSS
XMN A C B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP A CB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* flip-flop, rising edge of CK: master transparent while CK is low, slave while CK is high;
* each holds with an inverter loop closed by a transmission gate in the other phase
.subckt ovr_comp_dff D CK CKB Q VDD VSS
XT1 D M1 CKB CK VDD VSS ovr_comp_tg
XI1 M1 M2 VDD VSS ovr_comp_inv
XI2 M2 M3 VDD VSS ovr_comp_inv
XT2 M3 M1 CK CKB VDD VSS ovr_comp_tg
XT3 M2 S1 CK CKB VDD VSS ovr_comp_tg
XI3 S1 Q VDD VSS ovr_comp_inv
XI4 Q S3 VDD VSS ovr_comp_inv
XT4 S3 S1 CKB CK VDD VSS ovr_comp_tg
.ends

* ---------------------------------------------------------------- the comparator half
* Differential-difference comparator, sources on VDD. Branch X: IXA (width Wa, gate XA) and
* IXB (Wb, XB) into the NMOS diode NX; branch Y: IYA (Wa, YA) and IYB (Wb, YB) into its mirror
* NY. OY rises to VDD when branch Y carries more than branch X, falls to VSS otherwise.
*   Wa = 0.5 um, Wb = 0.6 um (the ratio k), L = 16 um on all four (one L: the ratio is the
*   width ratio; long for the square law, matching and about 1 uA a branch).
*   NX, NY: 1/4, VGS about 0.6 V at 1 uA, so the inputs keep 1 V of VSD (saturation down to
*   1.62 V, where the strongest input has about 0.8 V of overdrive).
.subckt ovr_comp_dda XA XB YA YB OY VDD VSS
XIXA X XA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIXB X XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XIYA OY YA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIYB OY YB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNX X X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY OY X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* ---------------------------------------------------------------- the comparator
.subckt ovr_comp OUTP OUTN VREFH VREFL CLK OVR VDD VSS
* U: branch X = OUTP, VREFL; branch Y = OUTN, VREFH. Y wins (UY high) when
*    Wa (OUTP - OUTN) > Wb (VREFH - VREFL): over the upper threshold
XU OUTP VREFL OUTN VREFH UY VDD VSS ovr_comp_dda
* L: the same with OUTP and OUTN exchanged: LY high when OUTN - OUTP > k (VREFH - VREFL)
XL OUTN VREFL OUTP VREFH LY VDD VSS ovr_comp_dda
* a gain stage each (the comparators' outputs slew at about 1 uA into their load), then
* D = U or L (NAND of the inverted lines)
XBU UY UB VDD VSS ovr_comp_inv
XBL LY LB VDD VSS ovr_comp_inv
XD UB LB D VDD VSS ovr_comp_nand2
* clock buffer: CLK (about 2 ns edges from the pin) -> CKB -> CK
XC1 CLK CKB VDD VSS ovr_comp_inv
XC2 CKB CK VDD VSS ovr_comp_inv
* the flip-flop takes D at CK's rising edge and holds it for the period
XFF D CK CKB Q VDD VSS ovr_comp_dff
* output buffer
XO1 Q QB VDD VSS ovr_comp_inv
XO2 QB OVR VDD VSS ovr_comp_inv
.ends ovr_comp
