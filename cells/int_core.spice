* int_core: integrator OTA of fathomreadout, with its SC common-mode feedback and the switches on INN.
* Fully differential folded cascode, PMOS-lvt input pair (about 1000 um2 a side, for 1/f noise),
* NMOS sinks split in a fixed half (VBN) and a CMFB-controlled half, cascodes biased from IB through
* replica diodes over poly resistors (sink and source Vds about 0.24 V at any corner).
* OUTP = VCM + A/2 * (INP - INN): INN is the summing node (WE), OUTP drives the online bank's bottom plate.
* Currents (tt): tail 60 uA, output branches 2 x 20 uA, bias 8 uA besides IB, CM keeper 2.5 uA: about 112 uA.
* Switch cells on INN: NMOS, gate low = 0 V while both ends sit at about 0.40 V (Vgs = -0.4 V: deep off,
* |Vds| a few mV), with a half-size dummy on the INN side driven by the complement (cancels injection).

.subckt int_core INP INN OUTP OUTN TA TB TI VCM VCMR IB ONA ONB ITN CMA CMB VDD VSS
xota INP INN OUTP OUTN CMFB IB IB VDD VSS int_core_ota  ; IB node is the sinks' gate VBN (diode inside)
xcmfb OUTP OUTN CMFB VCMR IB CMA CMB VDD VSS int_core_cmfb  ; refreshes CMFB = VBN + (CM(out) - VCMR), from the buffered VCMR (R13: the divider was kicked 47 mV)
xcmk OUTP OUTN CMFB VCM IB VDD VSS int_core_cmk  ; CM keeper: defines the CM at DC and with the clock stopped
xswa TA INN ONA VDD VSS int_core_sw  ; bank A top plate to INN, carries Iw (10 uA)
xswb TB INN ONB VDD VSS int_core_sw  ; bank B top plate to INN, carries Iw (10 uA)
xswi TI INN ITN VDD VSS int_core_swi  ; injector top plate to INN, carries one 0.5 pC packet
* wiring capacitance: from the extraction of layout/int_core.py (the estimated loads are gone)
.ends int_core

* ---- the OTA with its bias. CMFB: gate of the controlled sink halves; VBN: IB diode (sinks' gate) ----
.subckt int_core_ota INP INN OUTP OUTN CMFB VBN IB VDD VSS
* Mirrors are built of identical unit devices (NMOS 8/16 and PMOS 8/8, 2 uA each) so that the ratios
* hold across width bins (one-width sinks lost 15 % to the narrow-width shift). The units are long and
* in moderate-strong inversion (Vov about 0.2 V): their 1/f noise, which reaches the input as
* (gm_source/gm_pair)^2, was 3x the pair's with 2/2 and 4/2 units (1.5 uV/rtHz at 1 Hz).
* bias: IB (2 uA in) into one NMOS unit: VBN, the gate of every sink
xmnb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; IB diode, one NMOS unit: VBN
xmnb1_0 BP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 x 2 uA into the PMOS diode
xmnb1_1 BP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 x 2 uA into the PMOS diode
xmpb0_0 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS diode, two PMOS units at 4 uA: VBP for tail and sources
xmpb0_1 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS diode, two PMOS units at 4 uA: VBP for tail and sources
xmpb1_0 NCN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 x 2 uA for the NMOS cascode bias
xmpb1_1 NCN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 x 2 uA for the NMOS cascode bias
xmncb NCN NCN NRS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; replica of the NMOS cascodes (0.25 uA/um): VCN = Vgs + 0.3 V
xrcn NRS VSS VSS sky130_fd_pr__res_high_po_0p35 l=73  ; 75 kOhm x 4 uA = 0.30 V: the sinks' Vds (0.1 V above Vdsat)
xmnb2_0 NCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 x 2 uA for the PMOS cascode bias
xmnb2_1 NCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 x 2 uA for the PMOS cascode bias
xmpcb NCP NCP PRS VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; replica of the PMOS cascodes (0.25 uA/um): VCP = VDD - 0.35 V - Vsg
xrcp VDD PRS VSS sky130_fd_pr__res_high_po_0p35 l=85  ; 87 kOhm x 4 uA = 0.35 V: the PMOS sources' Vsd (Vdsat about 0.25 V)
* tail: 60 uA, 30 PMOS units
xmpt0 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt1 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt2 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt3 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt4 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt5 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt6 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt7 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt8 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt9 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt10 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt11 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt12 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt13 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt14 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt15 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt16 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt17 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt18 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt19 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt20 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt21 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt22 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt23 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt24 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt25 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt26 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt27 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt28 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
xmpt29 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tail unit, 2 uA
* input pair: pfet_01v8_lvt (low Vt leaves the tail 0.4 V of headroom at 1.62 V with INP at 0.40 V),
* 4 x 80/3 a side = 960 um2 (1/f), 30 uA a side in weak inversion (gm/Id about 13); body on TAIL (no body effect)
xmpi0 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; INP half of the pair, drives the OUTN branch
xmpi1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; INP half of the pair, drives the OUTN branch
xmpi2 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; INP half of the pair, drives the OUTN branch
xmpi3 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; INP half of the pair, drives the OUTN branch
xmpj0 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; INN half of the pair, drives the OUTP branch
xmpj1 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; INN half of the pair, drives the OUTP branch
xmpj2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; INN half of the pair, drives the OUTP branch
xmpj3 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; INN half of the pair, drives the OUTP branch
* sinks: 50 uA a side (30 pair + 20 branch), NMOS units: 12 on VBN (24 uA), 13 on CMFB (26 uA at
* CMFB = VBN). The controlled share must move by Iw/2 (5 uA) when the output sources or sinks
* Iw = 10 uA, plus the mirrors' errors: two small controlled devices (+-4 uA) let OUTN rail in the
* chain (doc/failures.md).
xmnsp0 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp1 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp2 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp3 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp4 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp5 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp6 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp7 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp8 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp9 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp10 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsp11 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmncp0 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp1 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp2 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp3 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp4 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp5 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp6 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp7 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp8 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp9 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp10 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp11 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncp12 FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmnsn0 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn1 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn2 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn3 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn4 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn5 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn6 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn7 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn8 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn9 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn10 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmnsn11 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; fixed sink unit, 2 uA
xmncn0 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn1 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn2 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn3 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn4 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn5 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn6 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn7 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn8 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn9 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn10 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn11 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
xmncn12 FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB-controlled sink unit, 2 uA
* NMOS cascodes: 20 uA at 0.25 uA/um, L = 2 (gm*ro about 250; L = 0.5 gave 86 and A0 = 70 dB, L = 1 gave 139)
xmnkp OUTP NCN FP VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; NMOS cascode, OUTP branch
xmnkn OUTN NCN FN VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; NMOS cascode, OUTN branch
* PMOS sources 20 uA (10 PMOS units) and cascodes (0.25 uA/um, L = 2)
xmpsp0 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp1 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp2 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp3 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp4 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp5 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp6 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp7 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp8 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsp9 PKP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTP branch (20 uA: sources Iw = 10 uA with margin)
xmpsn0 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn1 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn2 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn3 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn4 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn5 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn6 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn7 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn8 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpsn9 PKN BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PMOS source unit, OUTN branch (20 uA: sources Iw = 10 uA with margin)
xmpkp OUTP NCP PKP VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; PMOS cascode, OUTP branch
xmpkn OUTN NCP PKN VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; PMOS cascode, OUTN branch
.ends int_core_ota

* ---- switched-capacitor CMFB. CMA: Cs between VCM and VBN (refresh); CMB: Cs in parallel with Cc.
* In steady state Cc holds VCM - VBN, so CMFB = VBN + (OUTP + OUTN)/2 - VCM. The controlled gates
* are about 20 pF, so Cs is large: Cc 2.5 pF and Cs 5 pF a side correct about 29 % of a level
* error each period (Cc 0.5 and Cs 0.25 pF corrected 1.5 %: after a start or a mode change the
* output CM took about 60 periods to settle, 60 ms at 1 kHz) and pass 18 % of an output CM step
* straight to the gates. The top (cells/readout.spice) drives CMB only while OUTP and OUTN sit at
* VCMR, from the preset to just after the make, and CMA for the rest of CLK high: shared at
* mid-window, with OUTP away from VCMR by half a window's swing, Cs kicked the outputs
* differentially and WE by 7 to 9 mV (step bench).
.subckt int_core_cmfb OUTP OUTN CMFB VCM VBN CMA CMB VDD VSS
xccp OUTP CMFB sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2  ; Cc, 2.5 pF: senses OUTP
xccn OUTN CMFB sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2  ; Cc, 2.5 pF: senses OUTN
xcsp SPT SPB sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  ; Cs, 5 pF, P side
xcsn SNT SNB sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  ; Cs, 5 pF, N side
xia CMA CMAB VDD VSS int_core_inv  ; local complement of CMA
xib CMB CMBB VDD VSS int_core_inv  ; local complement of CMB
xs1 SPT VCM CMA CMAB VDD VSS int_core_tg  ; CMA: Cs top to VCM
xs2 SPB VBN CMA CMAB VDD VSS int_core_tg  ; CMA: Cs bottom to VBN
xs3 SNT VCM CMA CMAB VDD VSS int_core_tg
xs4 SNB VBN CMA CMAB VDD VSS int_core_tg
xs5 SPT OUTP CMB CMBB VDD VSS int_core_tg  ; CMB: Cs across OUTP-CMFB
xs6 SPB CMFB CMB CMBB VDD VSS int_core_tg
xs7 SNT OUTN CMB CMBB VDD VSS int_core_tg  ; CMB: Cs across OUTN-CMFB
xs8 SNB CMFB CMB CMBB VDD VSS int_core_tg
* bleed (R25, R32): with the clock stopped every switch on CMFB is off, so without it the node had
* no DC path and a DC point left it where the solver's path put it. 1212.6 um (drawn as 12 x 101.05 um
* in series): 1.21 MOhm at tt, 1.09 MOhm at ff_hot (a DC point of the resistor). The park needs
* CMFB - VBN of about +-17 mV at Iw = -+10 uA (pstat's points, tt, nominal, extracted): about 14 nA,
* a fifth of what the keeper (75 nA) gives, so the keeper overdrives it; on one mismatch sample the
* park's output CM moved +10 / -22 mV at full scale with it (+0.4 mV without).
xrbl CMFB VBN VSS sky130_fd_pr__res_high_po_0p35 l=1212.6  ; bleed CMFB to VBN, 1.21 MOhm at tt, far weaker than the keeper
.ends int_core_cmfb

* ---- transmission gate (CMFB): levels 0.4 to 0.9 V, 5 pF refreshed in well under half a period ----
.subckt int_core_tg A B EN ENB VDD VSS
xmn A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; NMOS half: a few kOhm, 5 pF settles in tens of ns
xmp A ENB B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; PMOS half, 2x for mobility
.ends int_core_tg

.subckt int_core_inv A Y VDD VSS
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; local inverter
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; local inverter
.ends int_core_inv

* ---- bank switch on INN: NMOS (both ends at about 0.40 V: Vgs 1.2 V or more when on, -0.4 V when off)
* W = 10 um: about 100 Ohm (50 pF bank settles in ns); dummy of half width on INN absorbs the half
* channel charge that the main device releases onto INN when it opens.
.subckt int_core_sw T N EN VDD VSS
xi EN ENB VDD VSS int_core_inv  ; local complement for the dummy
xmn T EN N VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; bank top to INN, about 100 Ohm
xmd N ENB N VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; dummy, half width, shorted, on INN
.ends int_core_sw

* ---- injector top-plate switch on INN: carries one 0.5 pC packet into the virtual ground ----
.subckt int_core_swi T N EN VDD VSS
xi EN ENB VDD VSS int_core_inv  ; local complement for the dummy
xmn T EN N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 pF packet settles in a few ns through about 1 kOhm
xmd N ENB N VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; dummy, half width, shorted, on INN
.ends int_core_swi

* ---- CM keeper: a weak continuous-time loop into the CMFB node, linear over the full swing (R12, R16).
* PMOS followers on OUTP and OUTN drive a poly resistor pair whose midpoint M is the output CM plus
* one Vsg; a replica follower on VCM gives VCM plus the same Vsg (SR). One NMOS pair compares M with
* SR and its PMOS mirror sources or sinks at most the tail (about 75 nA) into CMFB. A switched-capacitor
* CMFB has no loop at DC: at the operating point and with the clock stopped this defines the CM. Into
* the CMFB node's 25 pF it is a slow integral term (gm about 1 uS: zero near 40 kHz, far under the CM
* loop's crossover); clocked at 800 kHz the SC loop (2 x 5 pF x fs = 8 uS) sets the CM. About 2.5 uA.
.subckt int_core_cmk OUTP OUTN CMFB VCM VBN VDD VSS
xmnb PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; quarter of a 2 uA sink unit: about 0.4 uA into the PMOS diode
xmpd PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; PMOS diode for the followers' sources
xmsp SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2x: about 0.8 uA into the OUTP follower (Vsd >= 0.3 V at OUTP = 0.9 V, 1.62 V)
xmsn SN PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; the same for the OUTN follower
xmsr SR PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; the same for the replica
xmfp VSS OUTP SP SP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; follower on OUTP; body on its source (no body effect); lvt, short and wide: Vsg 0.1 to 0.43 V leaves headroom at 1.62 V
xmfn VSS OUTN SN SN sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; follower on OUTN
xmfr VSS VCM SR SR sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; replica follower on VCM: cancels the followers' Vsg
xrp SP M VSS sky130_fd_pr__res_high_po_0p35 l=970  ; 0.97 MOhm: at full scale (0.5 V differential) the followers' currents move +-25 %, a CM error of about 2 mV
xrn SN M VSS sky130_fd_pr__res_high_po_0p35 l=970  ; its twin: M is the average of SP and SN
xmt T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; tail: W/L 1/20 of a 2 uA unit, about 75 nA (not 0.42/20: that bin has no op at ss, 0 C, Vds < 0.15 V)
xm1 D1 M T VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pair, CM side (weak inversion; regular Vt keeps T low: Vds of xm2 >= 0.25 V)
xm2 CMFB SR T VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pair, reference side: CM high pulls CMFB up
xmp1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror diode
xmp2 CMFB D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror output into CMFB
.ends int_core_cmk
