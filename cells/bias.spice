* bias: master current, 2 uA bias outputs, VCM divider and the two class-AB reference buffers
* (VCMR, VREFR) that carry the bank reset charge (R1).
*
* Master: TEST low, the bench sources 2 uA into IBIAS, passed by MSI into the NMOS-lvt diode MN0.
* TEST high: IBIAS is open (production test), MSI is off and MST connects a 225 kOhm res_high_po
* string from VREFH (0.90 V) into MN0: I = (0.90 - Vgs(MN0)) / R, about 2 uA (Vgs about 0.45 V).
* Unit current cells: NMOS-lvt W=8 L=4 and PMOS-lvt W=8 L=4, 2 uA each (long L for matching and
* output resistance). Outputs IB_*: low-voltage cascoded PMOS mirror, compliance to VDD-0.65 V.
* VCM: 2 x 250 kOhm res_high_po divider VREFL..VREFH (1 uA), 20 pF MIM decoupling (pole 60 kHz).
* VCMR, VREFR: class-AB unity buffers (bias_abbuf), about 67 uA each at tt (55 ss_cold, 84 ff_hot).

* ---------------------------------------------------------------- class-AB unity buffer
* IN: reference; OUT: buffered copy, drives bank plates through about 1 kOhm switches.
* NB / VPB: the bias core's NMOS and PMOS unit gates (2 uA per unit cell).
* Second cut. Stage 1: PMOS-lvt pair on a 16 uA tail (gm1 about 0.2 mS per side), NMOS-lvt mirror
* 4:5 (the 8 uA pair half plus the 2 uA class-AB control current), in moderate inversion so that
* its Vt mismatch converts to less current, and with its diode D1 at about the level of GN (equal
* Vds, no systematic offset). The control current is 1/8 of the tail, so its mismatch counts 1/4
* as much against gm1 as in the first cut. Stage 2: push-pull MNO/MPO, about 45 uA quiescent set
* by the translinear loops MNR1+MNR2 = MNO+MNAB and MPR1+MPR2 = MPO+MPAB (Monticelli floating
* source MNAB/MPAB). Closed-loop output inductance 1/(gm2 * wGBW) against the 50 pF bank through
* 1 kOhm: gm2 about 2.5 mS and GBW about 10 MHz make it about critically damped.
* Quiescent (tt): 16 (tail) + 2 (control) + 4 (bias stacks) + 45 (output) = about 67 uA.
.subckt bias_abbuf IN OUT VDD VSS NB VPB wi=40 li=10 wo=80 ccw=25 rzl=2
* tail 16 uA: two W=32 L=4 PMOS-lvt (4 units each, unit gate VPB; L=4 as the unit for ratio)
XMT1 TAIL VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT2 TAIL VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* input pair, PMOS-lvt, W/L >= 25 for weak inversion (gm/I, headroom at 1.62 V 0 C); area per instance
XMI1 D1 OUT TAIL VDD sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
XMI2 GN IN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
* mirror 8 uA : 10 uA, W/L 1 (Vov about 0.2 V, D1 near GN); 100 um2 for matching; larger area
* puts its pole (gm 80 uS into about 1 pF of gate) into the loop's crossover and slows the settling
XMM1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM2 GN D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12.5 L=10 ad=3.63 as=3.63 pd=25.58 ps=25.58
* class-AB control current 2 uA into GP: one PMOS unit, same geometry as the tail's for the ratio
XMIP GP VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* floating current source, 1 uA each side (W/L 2: replica of MNR2/MPR2 at half current)
XMNAB GP VBN GN VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAB GN VBP GP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBN stack: 2 uA from a PMOS unit through MNR2 (2 x MNAB) over MNR1 (W 6: MNO/13 by W)
XMBN VBN VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNR2 VBN VBN RN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR1 RN RN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* VBP stack: 2 uA into an NMOS unit through MPR2 (2 x MPAB) under MPR1 (W 12: MPO/13)
XMBP VBP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPR2 VBP VBP RP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPR1 RP RP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* push-pull output, W 80 / 160 at L=0.5: 13 x the replica width, about 45 uA quiescent (tt; the
* replicas' short-channel ratio gives about 1.6 x the drawn ratio); weak inversion, gm about
* 1.2 + 1.3 mS, above the 2 mS of the load seen above 3 MHz (two 1 kOhm paths)
XMNO OUT GN VSS VSS sky130_fd_pr__nfet_01v8 W={wo} L=0.5 ad={0.29*wo} as={0.29*wo} pd={2*(wo+0.29)} ps={2*(wo+0.29)}
XMPO OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*wo} L=0.5 ad={0.58*wo} as={0.58*wo} pd={2*(2*wo+0.29)} ps={2*(2*wo+0.29)}
* Miller compensation, 1.25 pF (MIM 25 x 25 um) on each output gate: GBW about 2 x 0.2 mS / 2.5 pF
* x 2pi, about 10 MHz (less under the resistive load); nulling resistors 3.4 kOhm (about 1/gm2 per side)
XCCN CZN OUT sky130_fd_pr__cap_mim_m3_1 W={ccw} L={ccw}
XRZN GN CZN VSS sky130_fd_pr__res_high_po_0p35 l={rzl}
XCCP CZP OUT sky130_fd_pr__cap_mim_m3_1 W={ccw} L={ccw}
XRZP GP CZP VSS sky130_fd_pr__res_high_po_0p35 l={rzl}
CwO OUT VSS 50f $ estimated wire load
.ends bias_abbuf

.subckt bias IBIAS TEST VREFL VREFH VCM VCMR VREFR IB_INT IB_PGA IB_CTRL IB_REBUF VDD VSS
* ---------------------------------------------------------------- TEST inverter
XMTI1 TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTI2 TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---------------------------------------------------------------- master current
* MSI: IBIAS pass, on when TEST low (Vgs >= 1 V at 1.62 V; Ron irrelevant for a current input)
XMSI IBIAS TESTB NB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MST: test-mode resistor switch, on when TEST high
XMST RT4 TEST NB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_test: 4 x 50 um res_high_po_0p35 (4 x 56 kOhm = 225 kOhm): (0.90 - 0.45) V / 225 k = 2 uA
XRT1 VREFH RT1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po_0p35 l=50
* MN0: master NMOS-lvt diode, 2 uA (low Vgs leaves 0.45 V across R_test)
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
CwNB NB VSS 100f $ estimated wire load
* ---------------------------------------------------------------- PMOS master with low-voltage cascode
XMN1 VPB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP0 XP0 VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC0 VPB VPC XP0 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode gate: PMOS-lvt diode at 8x the unit's current density (W/L 1/4)
XMN2 VPC NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwPB VPB VDD 100f $ estimated wire load
* ---------------------------------------------------------------- IB outputs, 2 uA each, sourced out
XMP1 XP1 VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC1 IB_INT VPC XP1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 XP2 VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC2 IB_PGA VPC XP2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 XP3 VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC3 IB_CTRL VPC XP3 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 XP4 VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC4 IB_REBUF VPC XP4 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---------------------------------------------------------------- VCM divider, MIM-decoupled
* 2 x 250 kOhm (4 x 56 kOhm each side): 1 uA between VREFH and VREFL; VCM feeds gates only
XRL1 VREFL RL1 VSS sky130_fd_pr__res_high_po_0p35 l=56
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po_0p35 l=56
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po_0p35 l=56
XRL4 RL3 VCM VSS sky130_fd_pr__res_high_po_0p35 l=56
XRH1 VREFH RH1 VSS sky130_fd_pr__res_high_po_0p35 l=56
XRH2 RH1 RH2 VSS sky130_fd_pr__res_high_po_0p35 l=56
XRH3 RH2 RH3 VSS sky130_fd_pr__res_high_po_0p35 l=56
XRH4 RH3 VCM VSS sky130_fd_pr__res_high_po_0p35 l=56
* 20 pF MIM (100 x 100 um): with 125 kOhm, 64 kHz; keeps divider noise and kicks off VCM
XCVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* ---------------------------------------------------------------- reference buffers (R1)
* VCMR: pair 400 um2, W/L 25 (its offset cancels in CDS; small pair keeps it fast)
XBCM VCM VCMR VDD VSS NB VPB bias_abbuf wi=100 li=4
* VREFR: pair 1000 um2 each, W/L 40 (its offset against VREFL is charge drawn through the PGA's
* Cin); 2000 um2 rang at ss_cold (0.10 % step error) for 0.1 mV less sigma
XBRF VREFL VREFR VDD VSS NB VPB bias_abbuf wi=200 li=5
.ends bias
