* int_banks: the ping-pong integration capacitors of fathomreadout's integrator, with range select,
* reset, Kelvin taps and the 1 nA band-limit load.
* Per bank X: C4 (4 x 1 pF MIM units) TX-BX always; C46 (46 x 1 pF units) TX46-DX: on R10U TX46
* to TX and DX to BX (50 pF), else TX46 on VREFR and DX on VCMR (4 pF, C46 off the bank). BX-OUTP on ONX (carries Iw); reset TX-VREFR and BX-VCMR on RSTX;
* Kelvin taps BX-TP and TX-TN on TAPX (only the PGA's sampling charge flows in them, R3).
* Park (reset of the macro): phasegen raises ONX and RSTX together only then. The bank stays in
* feedback with its plates shorted by a T-switch, so the integrator is a follower and holds WE
* at the potential it holds while integrating (INP + offset + Iw/gm): leaving the park moves WE
* by nothing, and the control loop has nothing to catch up (a park on VREFR moved WE by Iw/gm,
* about 28 mV at 10 uA, and Cdl's charge then spilled into several windows).
* Band-limit load: about 80 pF of NMOS-lvt capacitors on each of OUTP and OUTN through a switch on R1N,
* parked at VCMR when R1N is low (no charge dumped when the range changes).
* Switches on the OUTP-level nodes (0.40 to 0.90 V) are transmission gates of lvt devices: at ss_cold
* and 1.62 V a regular PMOS is off at 0.9 V (measured 3.3 kOhm for a 50/100 um gate).
* The NMOS on a bank's top plate (xmk1, xmst, xmrt, xmtn) and xmsp on C46's top sit in an isolated
* p-well (deep n-well) tied to VREFR, which sits within mV of INN on the low ranges: the online
* bank's top plate is INN, and with the p-well on VSS each drain junction there leaked 0.64 pA
* (xmk1, xmtn) to 4.7 pA (xmst) at 70 C on the fast corner (0.4 V reverse, a DC run of each
* device), about 9 pA of the 18 pA DC current into WE (leak variants at 1 kHz and 500 Hz, ff_hot,
* signoff sims, int_core extracted; 9.3 pA with the p-well on VREFR). The p-well's own junction to the deep n-well loads VREFR, a driven
* node.

.subckt int_banks OUTP OUTN TA TB TP TN VCMR VREFR ONA ONB RSTA RSTB TAPA TAPB PRE R10U R1N VDD VSS
xa TA OUTP TP TN VCMR VREFR ONA RSTA TAPA R10U R10UB VDD VSS int_banks_bank  ; bank A
xb TB OUTP TP TN VCMR VREFR ONB RSTB TAPB R10U R10UB VDD VSS int_banks_bank  ; bank B
xi10 R10U R10UB VDD VSS int_banks_inv  ; local complement of R10U
xi1n R1N R1NB VDD VSS int_banks_inv  ; local complement of R1N
xipr PRE PREB VDD VSS int_banks_inv  ; local complement of PRE
* preset (R10): OUTP and OUTN to VCMR between the break and the make, so that the incoming
* bank (reset to VCMR - VREFR) meets OUTP at its own bottom level and INN does not step by
* the outgoing window's swing. About 1 ns to pull 0.25 V on a few pF (the CMFB's 2.5 pF, Cs,
* wires): lvt 40/80, about 50 Ohm. Both ends 0.4 to 0.9 V: lvt gate.
xprp OUTP VCMR PRE PREB VDD VSS int_banks_tgl wn=40 wp=80  ; preset of OUTP
xprn OUTN VCMR PRE PREB VDD VSS int_banks_tgl wn=40 wp=80  ; preset of OUTN
xlp OUTP R1N R1NB VCMR VDD VSS int_banks_load  ; band-limit load on OUTP
xln OUTN R1N R1NB VCMR VDD VSS int_banks_load  ; band-limit load on OUTN
CwTA TA VSS 100f  ; estimated wire load (bank A top to the core)
CwTB TB VSS 100f  ; estimated wire load (bank B top to the core)
CwOUTP OUTP VSS 100f  ; estimated wire load
CwTP TP VSS 50f  ; estimated wire load
CwTN TN VSS 50f  ; estimated wire load
.ends int_banks

.subckt int_banks_bank TX OUTP TP TN VCMR VREFR ON RST TAP R10U R10UB VDD VSS
xion ON ONB VDD VSS int_banks_inv  ; local complements
xitp TAP TAPB VDD VSS int_banks_inv
* local decode: PK = ON.RST (park: short the plates), RSTE = RST.!ON (reset to the references)
xnpk ON RST PKB VDD VSS int_banks_nand
xipk PKB PK VDD VSS int_banks_inv
xnrs RST ONB RSTB VDD VSS int_banks_nand  ; RSTB is the complement of RSTE
xirs RSTB RSTE VDD VSS int_banks_inv
* park short, a T-switch: TX-M and M-BX on PK; M held on VREFR otherwise, so the device on the
* top plate (INN while online) sees only a few mV when off and leaks nothing into the sum. It
* carries Iw (up to 10 uA) in the park: about 1 kOhm each half, 20 mV of drop, harmless there.
xmk1 TX PK M VREFR sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; top half (plate near 0.40 V: NMOS); p-well on VREFR
xmk2 M BX PK PKB VDD VSS int_banks_tgl wn=2 wp=4  ; bottom half (0.4 to 0.9 V: lvt gate)
xmk3 M PKB VREFR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mid node to VREFR when open
xc4_0 TX BX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C4: 1 pF unit
xc4_1 TX BX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C4: 1 pF unit
xc4_2 TX BX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C4: 1 pF unit
xc4_3 TX BX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C4: 1 pF unit
xc46_0 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_1 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_2 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_3 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_4 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_5 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_6 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_7 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_8 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_9 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_10 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_11 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_12 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_13 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_14 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_15 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_16 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_17 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_18 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_19 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_20 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_21 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_22 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_23 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_24 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_25 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_26 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_27 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_28 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_29 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_30 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_31 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_32 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_33 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_34 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_35 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_36 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_37 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_38 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_39 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_40 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_41 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_42 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_43 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_44 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
xc46_45 TX46 DX sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; C46: 1 pF unit
* C46 select: carries 92 % of Iw on the 10 uA range; its drop sits inside the Kelvin sample
* (3.4 %/kOhm): lvt 60/120 keeps it near 50 Ohm over 0.4 to 0.9 V at ss_cold
xsel DX BX R10U R10UB VDD VSS int_banks_tgl wn=60 wp=120
xpark DX VCMR R10UB R10U VDD VSS int_banks_tg wn=2 wp=4  ; low ranges: C46 bottom held at VCMR
* C46 top: on TX on the 10 uA range; on the low ranges off the bank and parked on VREFR, so
* that 46 pF do not hang from WE while the bank is online (their top, reset each period, took
* C46*(V(INN)-VREFR) from the measured C4 every window, and V(INN) at a window's end follows Iw
* while the slow low-range loop settles: gain errors of 10 to 30 % on 100 nA). Both ends sit at
* about 0.40 V: NMOS. W = 40: about 40 Ohm in series with C46 on the 10 uA range (0.1 %).
xmst TX46 R10U TX VREFR sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; C46 top to the bank top (10 uA range)
xmsp TX46 R10UB VREFR VREFR sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; C46 top parked on VREFR (low ranges); off, its far side is INN within mV
* bank to OUTP: carries Iw, outside the Kelvin sample; 20/40 lvt about 100 Ohm (50 pF settles in ns)
xon BX OUTP ON ONB VDD VSS int_banks_tgl wn=20 wp=40
* reset: returns up to 12.5 pC; (100 + 150) Ohm x 50 pF = 12 ns, settled in a few hundred ns
xmrt TX RSTE VREFR VREFR sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; top reset to VREFR (about 0.40 V: NMOS; off at Vgs = -0.4 V, sits on INN)
xrb BX VCMR RSTE RSTB VDD VSS int_banks_tgl wn=10 wp=20  ; bottom reset to VCMR (bottom at 0.4 to 0.9 V)
* Kelvin taps: only the PGA's sampling charge (Cin up to 16 pF) in half a period
xtp BX TP TAP TAPB VDD VSS int_banks_tgl wn=2 wp=4  ; P tap on the bottom plate
xmtn TX TAP TN VREFR sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; N tap on the top plate (about 0.40 V: NMOS)
CwBX BX VSS 100f  ; estimated wire load (bottom plate routing)
.ends int_banks_bank

* band-limit load: 14 x nfet_01v8_lvt 40/20 as capacitors (gate on VDD, channel on the node,
* inverted for node levels up to 0.9 V at 1.62 V): about 5.8 pF each, 81 pF in all
.subckt int_banks_load OUT EN ENB VCMR VDD VSS
xsw OUT L EN ENB VDD VSS int_banks_tgl wn=10 wp=20  ; about 300 Ohm: zero of the load far above the 1 nA loop
xpk L VCMR ENB EN VDD VSS int_banks_tg wn=1 wp=2  ; parked at VCMR when off
xmc0 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc1 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc2 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc3 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc4 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc5 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc6 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc7 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc8 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc9 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc10 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc11 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc12 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
xmc13 L VDD L VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; MOS capacitor, about 5.8 pF
.ends int_banks_load

* transmission gate, regular devices (levels near 0.65 V)
.subckt int_banks_tg A B EN ENB VDD VSS wn=1 wp=2
xmn A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; NMOS half
xmp A ENB B VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; PMOS half
.ends int_banks_tg

* transmission gate, lvt devices (levels 0.4 to 0.9 V at 1.62 V; pfet_01v8_lvt needs L >= 0.35)
.subckt int_banks_tgl A B EN ENB VDD VSS wn=1 wp=2
xmn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; NMOS half
xmp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; PMOS half
.ends int_banks_tgl

.subckt int_banks_inv A Y VDD VSS
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; local inverter
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; local inverter
.ends int_banks_inv

* local NAND2 (decode of park and reset)
.subckt int_banks_nand A B Y VDD VSS
xmn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series NMOS
xmn2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series NMOS
xmp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; parallel PMOS
xmp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; parallel PMOS
.ends int_banks_nand
