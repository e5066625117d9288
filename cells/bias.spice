* bias: master current, 2 uA bias outputs, VCM divider and the two class-AB reference buffers
* (VCMR, VREFR) that carry the bank reset charge (R1).
*
* Ports (docs/blocks.md): IBIAS TEST VREFL VREFH VCM VCMR VREFR IB_INT IB_PGA IB_CTRL IB_REBUF VDD VSS
*
* Master: TEST low, the bench sources 2 uA into IBIAS, passed by MSI into the NMOS-lvt diode MN0.
* TEST high: IBIAS is open (production test), MSI is off and MST connects a 225 kOhm res_high_po
* string from VREFH (0.90 V) into MN0: I = (0.90 - Vgs(MN0)) / R, about 2 uA (Vgs about 0.45 V).
* Unit current cells: NMOS-lvt W=8 L=4 and PMOS-lvt W=8 L=4, 2 uA each (long L for matching and
* output resistance). Outputs IB_*: low-voltage cascoded PMOS mirror, compliance to VDD-0.65 V.
* VCM: 2 x 250 kOhm res_high_po divider VREFL..VREFH (1 uA), 20 pF MIM decoupling (pole 60 kHz).
* VCMR, VREFR: class-AB unity buffers (bias_abbuf), about 35 uA each.

* ---------------------------------------------------------------- class-AB unity buffer
* IN: reference; OUT: buffered copy, drives bank plates through about 1 kOhm switches.
* NB / VPB: the bias core's NMOS and PMOS unit gates (2 uA per unit cell).
* Stage 1: PMOS-lvt pair (4 uA tail), NMOS-lvt mirror with 2:1 output (sinks the pair's 2 uA and
* the 2 uA of the class-AB control). Stage 2: push-pull MNO/MPO, quiescent set by the translinear
* loops MNR1+MNR2 = MNO+MNAB and MPR1+MPR2 = MPO+MPAB (Monticelli floating current source MNAB/MPAB).
.subckt bias_abbuf IN OUT VDD VSS NB VPB wi=40 li=10
* tail 4 uA: two PMOS unit cells
XMT1 TAIL VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 TAIL VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, PMOS-lvt, W*L set per instance (offset: Pelgrom area; VREFR larger)
XMI1 D1 OUT TAIL VDD sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
XMI2 GN IN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
* mirror load: diode 2 uA, output 2 x 2 uA (pair half plus the class-AB control current)
XMM1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMM2 GN D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMM3 GN D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* class-AB control current 2 uA into GP (PMOS unit)
XMIP GP VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* floating current source, 1 uA each side (W/L 2: replica of MNR2/MPR2 at half current)
XMNAB GP VBN GN VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAB GN VBP GP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBN stack: 2 uA from a PMOS unit through MNR2 (2 x MNAB) over MNR1 (MNO/10 by W)
XMBN VBN VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNR2 VBN VBN RN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR1 RN RN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP stack: 2 uA into an NMOS unit through MPR2 (2 x MPAB) under MPR1 (MPO/10)
XMBP VBP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPR2 VBP VBP RP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPR1 RP RP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* push-pull output, about 25 uA quiescent (10 x the replicas), wide for weak inversion:
* gm about 0.6 + 0.5 mS (the load is about 500 Ohm above 3 MHz: the output gm sets the speed)
XMNO OUT GN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPO OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Miller compensation, 1.25 pF on each output gate (crossover about 2 MHz, PM about 50 deg with
* 16 pF through 1 kOhm), with nulling resistors 3.4 kOhm
XCCN CZN OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XRZN GN CZN VSS sky130_fd_pr__res_high_po_0p35 l=2
XCCP CZP OUT sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XRZP GP CZP VSS sky130_fd_pr__res_high_po_0p35 l=2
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
* VCMR: pair 400 um2 (its offset cancels in CDS; small pair keeps it fast)
XBCM VCM VCMR VDD VSS NB VPB bias_abbuf wi=40 li=10
* VREFR: pair 2 x 1000 um2 (its offset against VREFL is leakage through the PGA tap)
XBRF VREFL VREFR VDD VSS NB VPB bias_abbuf wi=100 li=10
.ends bias
