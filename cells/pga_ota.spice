* pga_ota: PGA OTA, fully differential folded cascode with switched-capacitor CMFB.
* Same topology as the integrator OTA: PMOS-lvt input pair, NMOS folding sinks, NMOS and
* PMOS cascodes, PMOS top sources; the CMFB trims half of each folding sink (node CMC).
* OUTP - OUTN = A * (INP - INN). Output CM held at VCM by the SC-CMFB clocked by CMA/CMB
* (non-overlapping; CMA: Cs charged to VCM - VBN, CMB: Cs across the outputs and CMC).
* Bias: IB = 2 uA into the pin, sunk by the diode MB0; every bias is derived from it.
* Currents (typical): tail 40 uA, each top source 12 uA, bias branches 2+4+2+2 uA, CM keeper 2.5 uA:
* about 77 uA from VDD.
*
* The block is split in two local helpers so that a bench can open the CMFB loop at CMC
* with a probe (stabpga.sp); pga_ota wires them with nothing in between.
* Top plate / bottom plate of every MIM: c0 = top (capm), c1 = bottom (met3).

.subckt pga_ota INP INN OUTP OUTN VCM VCMR IB CMA CMB VDD VSS
xcore INP INN OUTP OUTN CMC IB VDD VSS pga_ota_core
xcmfb OUTP OUTN CMC IB VCMR CMA CMB VDD VSS pga_ota_cmfb
xcmk OUTP OUTN CMC VCM IB VDD VSS pga_ota_cmk  ; CM keeper: defines the CM at DC and with the clock stopped
.ends pga_ota

* ---------------------------------------------------------------- amplifier and bias
.subckt pga_ota_core INP INN OUTP OUTN CMC IB VDD VSS
* -- bias from IB (2 uA in)
* MB0: IB diode; same L and current density as the folding sinks (60/3 at 32 uA) so that
* V(IB) is their nominal gate voltage, the CMFB's reference level (VBN of pga_ota_cmfb)
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=3 ad=1.087 as=1.087 pd=8.08 ps=8.08
* MB1: 2x MB0 -> 4 uA into the PMOS diode MBP0
xmb1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=3 ad=2.175 as=2.175 pd=15.58 ps=15.58
* MBP0: PMOS reference diode, 4 uA; L = 1 like the tail and the top sources it mirrors to
xmbp0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MB2: 1x MB0 -> 2 uA out of the PMOS cascode-bias diode MBP1
xmb2 VBPC IB VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=3 ad=1.087 as=1.087 pd=8.08 ps=8.08
* MBP1: long, narrow PMOS diode: VSG about 0.3 V above the top sources' VSG, so that the top
* sources keep about 0.3 V across them (above their Vdsat at every corner)
xmbp1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MBP2: 1/2 of MBP0 -> 2 uA into the NMOS cascode-bias diode MB3
xmbp2 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MB3: long, narrow NMOS diode: VGS about 0.3 V above the cascodes' VGS, so the folding
* nodes sit near 0.25 V (sinks saturated, output low limit near 0.40 V)
xmb3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -- input pair and tail
* MT: tail, 10x MBP0 -> 40 uA; wide so that its Vdsat (about 0.12 V) fits the 0.25 V left
* at 1.62 V when the inputs sit at 0.73 V
xmt TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* MIP, MIN: PMOS-lvt pair, 20 uA each: lvt for input CM headroom up to 0.75 V at 1.62 V;
* W/L 100/1.5 for gm about 300 uS (gm/Id about 15) at 0.4 pF per gate; L = 1.5 halves
* the pair's gds, which loads the folding nodes
xmip FN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.6 ps=200.6
xmin FP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.6 ps=200.6

* -- folding sinks, 32 uA per side: 3/4 fixed (gate on IB), 1/4 trimmed by the CMFB (CMC);
* the trimmed quarter covers the corners' mirror errors and keeps CMC's gate load small.
* L = 3 for output resistance; total W/L 56/3 for Vdsat about 0.1 V at 0.25 V across.
* Fixed part 41, not 45: the L = 1 top sources and tail at Vsd about 0.3 V deliver about 2 uA
* less than their ratios, so with 45 the trimmed quarter balanced 14 to 31 mV under VBN and the
* SC-CMFB's level (output CM = VCMR + CMC - VBN) sat that far under VCM; with 41, -9 to +6 mV.
xmsp1 FP IB VSS VSS sky130_fd_pr__nfet_01v8 w=41 l=3 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmsp2 FP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmsn1 FN IB VSS VSS sky130_fd_pr__nfet_01v8 w=41 l=3 ad=11.89 as=11.89 pd=82.58 ps=82.58
xmsn2 FN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58

* -- NMOS cascodes, 12 uA: L = 2 for gm*ro above 100, W = 32 for Vdsat about 0.09 V
* (output low limit = folding node + Vdsat, about 0.35 V)
xmcnp OUTP VBNC FP VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcnn OUTN VBNC FN VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* -- PMOS cascodes, 12 uA: L = 1 for gm*ro about 50
xmcpp OUTP VBPC TPP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcpn OUTN VBPC TPN VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* -- PMOS top sources, 3x MBP0 -> 12 uA each (the output branch and its slew current)
xmtp TPP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmtn TPN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* -- estimated wire loads
Cwfp FP VSS 10f $ estimated wire load
Cwfn FN VSS 10f $ estimated wire load
Cwop OUTP VSS 20f $ estimated wire load
Cwon OUTN VSS 20f $ estimated wire load
.ends pga_ota_core

* ---------------------------------------------------------------- switched-capacitor CMFB
* Cc (0.2 pF) senses the output CM onto CMC; Cs (0.1 pF) is charged to VCM - VBN in CMA and
* put across OUTx - CMC in CMB, so that in steady state CMC - Vcm(out) = VBN - VCM, i.e. the
* output CM is VCM when the trimmed sinks sit at their nominal gate voltage VBN.
* Cs switches across the outputs in CMB (CLK low, the auto-zero phase), never while the output
* is held.
.subckt pga_ota_cmfb OUTP OUTN CMC VBN VCM CMA CMB VDD VSS
* local complements of the CMFB clocks
xia CMAB CMA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xia2 CMAB CMA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib CMBB CMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib2 CMBB CMB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cc: W = L = 10 um, 0.2 pF, sense capacitors
xccp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Cs: W = L = 15.65 um, 0.5 pF, switched capacitors (plate a on VCM/OUTx, plate b on VBN/CMC);
* against Cc and about 0.6 pF of CMC gates a period corrects half of a level error (0.1 pF
* corrected 17 %: the output CM took 15 periods to settle after a start)
xcsp SPA SPB sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsn SNA SNB sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* switches: lvt transmission gates, so that 0.4 to 0.9 V passes at 1.62 V; minimum size,
* 0.1 pF needs only a few kOhm
xsp1 SPA VCM CMA CMAB VDD VSS pga_ota_tg
xsp2 SPB VBN CMA CMAB VDD VSS pga_ota_tg
xsp3 SPA OUTP CMB CMBB VDD VSS pga_ota_tg
xsp4 SPB CMC CMB CMBB VDD VSS pga_ota_tg
xsn1 SNA VCM CMA CMAB VDD VSS pga_ota_tg
xsn2 SNB VBN CMA CMAB VDD VSS pga_ota_tg
xsn3 SNA OUTN CMB CMBB VDD VSS pga_ota_tg
xsn4 SNB CMC CMB CMBB VDD VSS pga_ota_tg
.ends pga_ota_cmfb

* ---------------------------------------------------------------- CMFB switch
* lvt transmission gate, minimum size: the CMFB capacitors are 0.1 to 0.2 pF
.subckt pga_ota_tg A B EN ENB VDD VSS
* NMOS-lvt: conducts from 0 to about 0.8 V at 1.62 V
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS-lvt (Lmin 0.35 um): conducts above about 0.6 V
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pga_ota_tg

* ---- CM keeper: a weak continuous-time loop into CMC, linear over the full swing (R12, R16).
* PMOS followers on OUTP and OUTN drive a poly resistor pair whose midpoint M is the output CM plus
* one Vsg; a replica follower on VCM gives VCM plus the same Vsg (SR). One NMOS pair compares M with
* SR and its PMOS mirror sources or sinks at most the tail (about 40 nA) into CMC. A switched-capacitor
* CMFB has no loop at DC: at the operating point, with the clock stopped and through a long hold this
* defines the CM. Into CMC (about 1.5 pF with Cs) it is an integral term with gm about 0.5 uS, a zero
* near 200 kHz under the CM loop's 2.5 MHz crossover. About 2.5 uA. NMOS sizes are scaled to the
* IB diode of this cell (3.75/3 at 2 uA).
.subckt pga_ota_cmk OUTP OUTN CMFB VCM VBN VDD VSS
xmnb PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.6 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; W/L 0.22 of the IB diode: about 0.4 uA into the PMOS diode
xmpd PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; PMOS diode for the followers' sources
xmsp SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2x: about 0.8 uA into the OUTP follower (Vsd >= 0.3 V at OUTP = 0.9 V, 1.62 V)
xmsn SN PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; the same for the OUTN follower
xmsr SR PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; the same for the replica
xmfp VSS OUTP SP SP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; follower on OUTP; body on its source (no body effect); lvt, short and wide: Vsg 0.1 to 0.43 V leaves headroom at 1.62 V
xmfn VSS OUTN SN SN sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; follower on OUTN
xmfr VSS VCM SR SR sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; replica follower on VCM: cancels the followers' Vsg
xrp SP M VSS sky130_fd_pr__res_high_po_0p35 l=970  ; 0.97 MOhm: at full scale (0.5 V differential) the followers' currents move +-25 %, a CM error of about 2 mV
xrn SN M VSS sky130_fd_pr__res_high_po_0p35 l=970  ; its twin: M is the average of SP and SN
xmt T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; tail: W/L 1/50 of the IB diode, about 40 nA (not 0.42/20: that bin has no op at ss, 0 C, Vds < 0.15 V)
xm1 D1 M T VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pair, CM side (weak inversion; regular Vt keeps T low: Vds of xm2 >= 0.25 V)
xm2 CMFB SR T VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pair, reference side: CM high pulls CMC up
xmp1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror diode
xmp2 CMFB D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror output into CMC
.ends pga_ota_cmk
