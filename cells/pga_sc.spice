* pga_sc: the PGA's capacitor network and switches (bottom-plate correlated double sampling).
* XP/XN: the PGA OTA's inputs (INP/INN); OUTP/OUTN: its outputs.
* P side: Cin from TP to XP, Cf from OUTN to XP; N side: Cin from TN to XN, Cf from OUTP to XN.
* Cu = 1 pF (cap_mim_m3_1, W = L = 22.2 um), Cf = Cu; Cin = 2 Cu fixed + 2 Cu (GB1) + 4 Cu (GB2)
* + 8 Cu (GB3): x2, x4, x8, x16, every Cu its own instance (no m=), so ratios are unit ratios.
* phi1 (AZ high, REF low): AZ shorts XP-OUTN and XN-OUTP (OTA in unity feedback: its offset and
*   1/f noise are stored on Cin, Cf is reset); the selected bottom plates track TP/TN.
* AZ falling: the top plates open - the sample.
* phi2 (REF high): selected bottom plates go to the references (P: VCMR, N: VREFR), so
*   OUTP - OUTN = (Cn/Cf) * (V(TN) - VREFR) - (Cin/Cf) * (V(TP) - VCMR) at the sample, with Cn
*   the tapped N-side capacitance: Cin at x2 and x4, 4 Cu at x8 and x16 (sections 2 and 3
*   never tap, see below).
* A section that its GBk does not select keeps its bottom plate on its reference in both phases,
* and its top plate is taken off XP/XN (static series switch) and parked on VCMR: left on the
* summing node, the 14 pF of unselected sections would hold the feedback factor at x2 to
* 1/17.4 instead of 1/3.4 (five times slower settling and gain error at x2; architecture R7).
* MIM plates: c0 = top (capm) on XP/XN, c1 = bottom (met3) on the switched node, so the
* bottom plate's parasitic (added by extraction) hangs on the driven node.
* Switch enables, per section k: tap_k = GBk & !REF, ref_k = !tap_k (NAND of GBk and !REF);
* the fixed section uses !REF and REF. Overlap of tap and ref switches at REF's edges only
* shorts the tap node (already off the bank) to the reference: the top plates are open then,
* so it moves no sampled charge.

.subckt pga_sc TP TN XP XN OUTP OUTN VCMR VREFR AZ REF GB1 GB2 GB3 VDD VSS
* -- local logic (minimum-size static CMOS)
xinvr REFB REF VDD VSS pga_sc_inv
xnd1 REF1 GB1 REFB VDD VSS pga_sc_nand
xnd2 REF2 GB2 REFB VDD VSS pga_sc_nand
xnd3 REF3 GB3 REFB VDD VSS pga_sc_nand
xit1 TAP1 REF1 VDD VSS pga_sc_inv
xit2 TAP2 REF2 VDD VSS pga_sc_inv
xit3 TAP3 REF3 VDD VSS pga_sc_inv
xig1 GB1B GB1 VDD VSS pga_sc_inv
xig2 GB2B GB2 VDD VSS pga_sc_inv
xig3 GB3B GB3 VDD VSS pga_sc_inv

* -- auto-zero switches: NMOS only, regular Vt (low off-leakage on the held top plates in
* phi2); W/L 2/0.15 gives about 1.5 kOhm at 0.65 V at 1.62 V, a pole near 50 MHz with
* the 2 pF load; charge injection lands equally on XP and XN (common mode)
xaz1 XP AZ OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaz2 XN AZ OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -- feedback capacitors Cf = Cu
xcfp XP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfn XN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ==== P side: Cin from TP to XP; reference VCMR
* section 0 (fixed 2 Cu), bottom plate BP0
xcp0_0 XP BP0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp0_1 XP BP0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsp0t BP0 TP REFB REF VDD VSS pga_sc_tg2
xsp0r BP0 VCMR REF REFB VDD VSS pga_sc_tg2
* section 1 (GB1: 2 Cu), bottom plate BP1
xcp1_0 TP1 BP1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp1_1 TP1 BP1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsp1t BP1 TP TAP1 REF1 VDD VSS pga_sc_tg2
xsp1r BP1 VCMR REF1 TAP1 VDD VSS pga_sc_tg2
* section 2 (GB2: 4 Cu), bottom plate BP2
xcp2_0 TP2 BP2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2_1 TP2 BP2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2_2 TP2 BP2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2_3 TP2 BP2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsp2t BP2 TP TAP2 REF2 VDD VSS pga_sc_tg4
xsp2r BP2 VCMR REF2 TAP2 VDD VSS pga_sc_tg4
* section 3 (GB3: 8 Cu), bottom plate BP3
xcp3_0 TP3 BP3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3_1 TP3 BP3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3_2 TP3 BP3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3_3 TP3 BP3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3_4 TP3 BP3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3_5 TP3 BP3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3_6 TP3 BP3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3_7 TP3 BP3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsp3t BP3 TP TAP3 REF3 VDD VSS pga_sc_tg8
xsp3r BP3 VCMR REF3 TAP3 VDD VSS pga_sc_tg8

* section 1 top plate: on XP when GB1 selects it (NMOS, regular Vt for low leakage on
* the summing node; W = 1 um, about 1600 Ohm at ss_cold for its 2 pF), else parked on VCMR
xsp1x XP GB1 TP1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1h TP1 GB1B VCMR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* section 2 top plate: on XP when GB2 selects it (NMOS, regular Vt for low leakage on
* the summing node; W = 2 um, about 800 Ohm at ss_cold for its 4 pF), else parked on VCMR
xsp2x XP GB2 TP2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2h TP2 GB2B VCMR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* section 3 top plate: on XP when GB3 selects it (NMOS, regular Vt for low leakage on
* the summing node; W = 4 um, about 400 Ohm at ss_cold for its 8 pF), else parked on VCMR
xsp3x XP GB3 TP3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3h TP3 GB3B VCMR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ==== N side: Cin from TN to XN; reference VREFR
* section 0 (fixed 2 Cu), bottom plate BN0
xcn0_0 XN BN0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn0_1 XN BN0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsn0t BN0 TN REFB REF VDD VSS pga_sc_tg2
xsn0r BN0 VREFR REF REFB VDD VSS pga_sc_tg2
* section 1 (GB1: 2 Cu), bottom plate BN1
xcn1_0 TN1 BN1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn1_1 TN1 BN1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsn1t BN1 TN TAP1 REF1 VDD VSS pga_sc_tg2
xsn1r BN1 VREFR REF1 TAP1 VDD VSS pga_sc_tg2
* sections 2 and 3 (GB2: 4 Cu, GB3: 8 Cu) never tap: their bottom plates stay on VREFR. The
* N tap reads the bank's top plate (INN) against VREFR, but every tapped plate also takes its
* Cn * (V(INN) - VREFR) from INN each period, which the bank (4 pF on the low ranges) then
* reads: with all 16 pF tapped at x16, the integrator's offset and Iw*Zin (about 35 kOhm at
* x16) came through 16 pF. chain100n x16, all 16 pF against 4 pF tapped: -1.87 / -2.89 % (tt),
* -8.3 / -4.4 % (ss_cold), +3.9 / -2.4 % (ff_hot), output offset -89 / -27 mV at tt;
* leak16 at ff_hot, 6 samples: 9.7 to 128 pA against 2.0 to 34 pA (2 pF tapped read -3.1 %
* at tt; signoff sim runs with the drawn int_core extracted)
xcn2_0 TN2 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2_1 TN2 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2_2 TN2 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2_3 TN2 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3_0 TN3 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3_1 TN3 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3_2 TN3 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3_3 TN3 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3_4 TN3 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3_5 TN3 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3_6 TN3 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3_7 TN3 VREFR sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* section 1 top plate: on XN when GB1 selects it (NMOS, regular Vt for low leakage on
* the summing node; W = 1 um, about 1600 Ohm at ss_cold for its 2 pF), else parked on VCMR
xsn1x XN GB1 TN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1h TN1 GB1B VCMR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* section 2 top plate: on XN when GB2 selects it (NMOS, regular Vt for low leakage on
* the summing node; W = 2 um, about 800 Ohm at ss_cold for its 4 pF), else parked on VCMR
xsn2x XN GB2 TN2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2h TN2 GB2B VCMR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* section 3 top plate: on XN when GB3 selects it (NMOS, regular Vt for low leakage on
* the summing node; W = 4 um, about 400 Ohm at ss_cold for its 8 pF), else parked on VCMR
xsn3x XN GB3 TN3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3h TN3 GB3B VCMR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- estimated wire loads: top plates (virtual grounds) and the long bottom-plate bus
Cwxp XP VSS 30f $ estimated wire load
Cwxn XN VSS 30f $ estimated wire load
Cwtp TP VSS 50f $ estimated wire load
Cwtn TN VSS 50f $ estimated wire load
.ends pga_sc

* ---------------------------------------------------------------- local helpers
* bottom-plate transmission gates, lvt so that 0.4 to 0.9 V passes at 1.62 V (regular PMOS
* Vt is near 1 V). Sized with the section: about 400 Ohm for 2 pF ... 100 Ohm for 8 pF, so that
* with the 100 Ohm reference buffers tau <= 5 ns; bottom-plate charge injection does not
* matter (the top plates are open when these switch).
* ports: A B EN ENB VDD VSS
.subckt pga_sc_tg2 A B EN ENB VDD VSS
* NMOS-lvt W = 2 um, PMOS-lvt W = 4 um (Lmin 0.35) for a 2 pF section
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pga_sc_tg2

.subckt pga_sc_tg4 A B EN ENB VDD VSS
* NMOS-lvt W = 4 um, PMOS-lvt W = 8 um (Lmin 0.35) for a 4 pF section
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pga_sc_tg4

.subckt pga_sc_tg8 A B EN ENB VDD VSS
* NMOS-lvt W = 8 um, PMOS-lvt W = 16 um (Lmin 0.35) for a 8 pF section
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends pga_sc_tg8

* inverter: Y = !A, minimum size (drives a few um of switch gate)
.subckt pga_sc_inv Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pga_sc_inv

* NAND2: Y = !(A & B)
.subckt pga_sc_nand Y A B VDD VSS
xn1 Y A M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pga_sc_nand
