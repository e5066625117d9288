* fathomreadout: phasegen, the ordered non-overlapping switch drivers. The order of every
* switch at each clock edge is in doc/blocks.md; here, the gates that make it.

* ---------------------------------------------------------------- gates
* logic inverter: minimum NMOS, PMOS twice as wide for about equal edges
.subckt phasegen_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* output driver: 4x inverter, drives a block's local switch inverters and about 0.1 pF of wire
.subckt phasegen_drv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends

* NAND2: series NMOS doubled in width
.subckt phasegen_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* NOR2: series PMOS doubled in width
.subckt phasegen_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 p1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 Y B p1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* NAND3 for the gated injector phases
.subckt phasegen_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* unit delay, about 0.5 ns at tt: two starved inverters (L = 0.5 um), loaded by the next
* stage and the taps' gates
.subckt phasegen_dly A Y VDD VSS
XMN1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* level latch, transparent while EN is high; Q = D.EN + Q.!EN + D.Q (the consensus term
* keeps Q from glitching when EN closes, D being settled since the falling edge). Variant
* "s": Q forced high while S is high; variant "r": Q forced low while R is high.
.subckt phasegen_lats D EN ENB S Q QB VDD VSS
XN1 D EN n1 VDD VSS phasegen_nand2
XN2 Q ENB n2 VDD VSS phasegen_nand2
XN3 D Q n3 VDD VSS phasegen_nand2
XN4 n1 n2 n3 q0 VDD VSS phasegen_nand3
XN5 q0 S QB VDD VSS phasegen_nor2
XI1 QB Q VDD VSS phasegen_inv
.ends

.subckt phasegen_latr D EN ENB R Q QB VDD VSS
XN1 D EN n1 VDD VSS phasegen_nand2
XN2 Q ENB n2 VDD VSS phasegen_nand2
XN3 D Q n3 VDD VSS phasegen_nand2
XN4 n1 n2 n3 q0 VDD VSS phasegen_nand3
XI0 q0 q0b VDD VSS phasegen_inv
XN5 q0b R Q VDD VSS phasegen_nor2
XI1 Q QB VDD VSS phasegen_inv
.ends

* falling-edge delay: Y follows A's rise within a few gates (the PMOS charges X in about
* 5 ns) and A's fall after the discharge of X through the poly resistor (RC from rl; 0.81 RC
* to the inverter's threshold). One slow node and two sharp edges an edge, where a chain of
* starved stages makes a sharp edge at every stage.
* C: NMOS gate capacitor cw x cl um (10 x 5: about 0.42 pF, in inversion above the threshold
* where the inverter trips); R: res_high_po_0p35, l = rl (about 0.9 kOhm/um), each length set
* from the edge times at tt. res_xhigh_po here gave noise1n a false operating point (a delay's
* capacitor node at 2.7 V with the supply at 1.8, doc/failures.md).
.subckt phasegen_fdly A Y VDD VSS rl=10 cw=10 cl=5
XI0 A ab VDD VSS phasegen_inv
XMP X ab VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN X ab r1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR r1 VSS VSS sky130_fd_pr__res_high_po_0p35 l={rl}
XC VSS X VSS VSS sky130_fd_pr__nfet_01v8 w={cw} l={cl} ad={0.29*cw} as={0.29*cw} pd={2*cw+0.58} ps={2*cw+0.58}
XI1 X xb VDD VSS phasegen_inv
XI2 xb Y VDD VSS phasegen_inv
.ends

* ---------------------------------------------------------------- the block
.subckt phasegen CLK ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L
+ ONA ONB RSTA RSTB TAPA TAPB PRE AZ REF CMA CMB CMAI CMBI ITN IR IBH IBL R10U R1N GB1 GB2 GB3 TEST PEN
+ VDD VSS

* clock input buffer and the unit chain c0..c11
XIC1 CLK ckb VDD VSS phasegen_inv
XIC2 ckb c0 VDD VSS phasegen_inv
XD1 c0 c1 VDD VSS phasegen_dly
XD2 c1 c2 VDD VSS phasegen_dly
XD3 c2 c3 VDD VSS phasegen_dly
XD4 c3 c4 VDD VSS phasegen_dly
XD5 c4 c5 VDD VSS phasegen_dly
XD6 c5 c6 VDD VSS phasegen_dly
XD7 c6 c7 VDD VSS phasegen_dly
XD8 c7 c8 VDD VSS phasegen_dly
XD9 c8 c9 VDD VSS phasegen_dly
XD10 c9 c10 VDD VSS phasegen_dly
XD11 c10 c11 VDD VSS phasegen_dly
* slow phases, each a falling-edge delay of the unit chain (rising with it): cs21 = c0 with
* its fall delayed about 20 ns, cref = c9 with its fall delayed about 190 ns, ctap = crefs
* (cref, or crefl on the low ranges) with its fall delayed about 14 ns
XS1 c0 cs21 VDD VSS phasegen_fdly rl=43
XS2 c9 cref VDD VSS phasegen_fdly rl=54 cw=20 cl=20
* on the 100 nA and 1 nA ranges (R10U low) REF falls about 3 us after CLK's falling edge: at
* x16 the PGA's auto-zero from a full-scale read (0.4 V) takes about 1 us to settle, and the N
* tap carries Cin times what is left into INN (chain100n, x16: 3 to 5 mV, up to 80 fC of a
* window's 100 fC); what still drifts after the taps close is read as leakage (leak, ff_hot:
* 20.2 pA at about 1.4 us, 18.1 pA at about 2.6 us); the 10 uA range (x2, 625 ns half period)
* keeps the short delay
XS4 c9 crefl VDD VSS phasegen_fdly rl=400 cw=50 cl=20
XI30 cref crefb VDD VSS phasegen_inv
XG30 crefl r10ub crefl1 VDD VSS phasegen_nand2
XG31 crefb crefl1 crefs VDD VSS phasegen_nand2
XS3 crefs ctap VDD VSS phasegen_fdly rl=27

* windows: BRK = c3.!c6 (both banks off, the latches open), RWIN = c2.!c8 (no bank enters
* reset)
XI4 c6 c6b VDD VSS phasegen_inv
XG1 c3 c6b brkb VDD VSS phasegen_nand2
XI5 brkb brk VDD VSS phasegen_inv
XI6 c8 c8b VDD VSS phasegen_inv
XG2 c2 c8b rwinb VDD VSS phasegen_nand2

* the next window's levels, latched in BRK (R19); PARK_L high forces the park at once
XLA ONA_L brk brkb PARK_L ona_d onaq_b VDD VSS phasegen_lats
XLB ONB_L brk brkb PARK_L onb_d onbq_b VDD VSS phasegen_latr
XLP PARK_L brk brkb PARK_L park_d parkq_b VDD VSS phasegen_lats
XLI INJ_L brk brkb PARK_L inj_d injq_b VDD VSS phasegen_latr

* no bank selected (both ONx' low: before the logic's first event, or a fault of it) is taken
* as the park: bank A online with its plates shorted, so WE is never left unheld (R6)
XG20 ona_d onb_d nob VDD VSS phasegen_nor2
XG21 ona_d nob onaeb VDD VSS phasegen_nor2
XI22 onaeb ona_e VDD VSS phasegen_inv
XG22 park_d nob parkeb VDD VSS phasegen_nor2
XI23 parkeb park_e VDD VSS phasegen_inv


* bank switches: ONx = ONx'.!BRK (bank A with the no-bank park); two inverters put the make
* three gates after the preset's release, so the two never conduct together at ff (R10)
XG3 ona_e brkb onab VDD VSS phasegen_nand2
XI25 onab onab1 VDD VSS phasegen_inv
XI26 onab1 onab2 VDD VSS phasegen_inv
XO1 onab2 ONA VDD VSS phasegen_drv
XG4 onb_d brkb onbb VDD VSS phasegen_nand2
XI27 onbb onbb1 VDD VSS phasegen_inv
XI28 onbb1 onbb2 VDD VSS phasegen_inv
XO2 onbb2 ONB VDD VSS phasegen_drv

* reset switches: RSTx = NAND(NAND(!ONx', !RWIN), !PARK')
XI7 ona_e onan VDD VSS phasegen_inv
XI8 onb_d onbn VDD VSS phasegen_inv
XI9 park_e parkn VDD VSS phasegen_inv
XG5 onan rwinb rsta1 VDD VSS phasegen_nand2
XG6 rsta1 parkn rsta2 VDD VSS phasegen_nand2
XI10 rsta2 rsta3 VDD VSS phasegen_inv
XO3 rsta3 RSTA VDD VSS phasegen_drv
XG7 onbn rwinb rstb1 VDD VSS phasegen_nand2
XG8 rstb1 parkn rstb2 VDD VSS phasegen_nand2
XI11 rstb2 rstb3 VDD VSS phasegen_inv
XO4 rstb3 RSTB VDD VSS phasegen_drv

* preset of OUTP and OUTN to VCMR (R10): PRE = c4.!c6.!PARK', after the break and released
* at the make; not in the park, where the shorted bank A holds the integrator as a follower
XG23 c4 c6b parkeb preb VDD VSS phasegen_nand3
XO22 preb PRE VDD VSS phasegen_drv

* PGA phases: AZ = NOR(c0, cs21); REF = OR(c9, cref): about 175 ns (tt) of auto-zero with the
* plates on the references, then about 14 ns before the taps
XG9 c0 cs21 az1 VDD VSS phasegen_nor2
XI12 az1 az2 VDD VSS phasegen_inv
XO5 az2 AZ VDD VSS phasegen_drv
XG10 c9 crefs ref1 VDD VSS phasegen_nor2
XO6 ref1 REF VDD VSS phasegen_drv

* taps: TAP = NOR(c1, ctap); TAPx = TAP.ONx'.!PARK'
XG11 c1 ctap tap VDD VSS phasegen_nor2
XG12 tap ona_e parkn tapab VDD VSS phasegen_nand3
XO7 tapab TAPA VDD VSS phasegen_drv
XG13 tap onb_d parkn tapbb VDD VSS phasegen_nand3
XO8 tapbb TAPB VDD VSS phasegen_drv

* CMFB phases: CMA = c10.c0, CMB = NOR(c1, c11)
XG14 c10 c0 cmab VDD VSS phasegen_nand2
XO9 cmab CMA VDD VSS phasegen_drv
XG15 c1 c11 cmb1 VDD VSS phasegen_nor2
XI13 cmb1 cmb2 VDD VSS phasegen_inv
XO10 cmb2 CMB VDD VSS phasegen_drv
* the integrator's CMFB shares its Cs with Cc only in CMBI = c6.!(c6 delayed about 30 ns),
* from the end of the preset to just after the make, while OUTP and OUTN are at VCMR, and
* refreshes it in CMAI = c10.c0.(c6 delayed), the rest of CLK high (two units after CMBI
* falls). Sharing in CMB, at mid-window with OUTP up to half a window's swing from VCMR, kicked
* the outputs differentially, WE spiked 7 to 9 mV, and the control loop, which follows WE,
* carried it through Cdl into the reads (step, 100 nA: second window +5.0 % at tt, +1.0 % with
* the integrator's Cs never shared). With the clock stopped low both are off.
XS5 c6b c6nd VDD VSS phasegen_fdly rl=65
XG32 c6 c6nd cmbib VDD VSS phasegen_nand2
XO23 cmbib CMBI VDD VSS phasegen_drv
XI33 c6nd c6ndb VDD VSS phasegen_inv
XD34 c6ndb c6ndc VDD VSS phasegen_dly
XD35 c6ndc c6ndd VDD VSS phasegen_dly
XG33 c10 c0 c6ndd cmaib VDD VSS phasegen_nand3
XO24 cmaib CMAI VDD VSS phasegen_drv

* injector: ITN = INJ'.c7.c0, IBL = INJ'.c8.c1, IBH = !(INJ'.c5), IR = !(INJ'.c6)
XG16 inj_d c7 c0 itnb VDD VSS phasegen_nand3
XO11 itnb ITN VDD VSS phasegen_drv
XG17 inj_d c8 c1 iblb VDD VSS phasegen_nand3
XO12 iblb IBL VDD VSS phasegen_drv
XG18 inj_d c5 ibh1 VDD VSS phasegen_nand2
XI14 ibh1 ibh2 VDD VSS phasegen_inv
XO13 ibh2 IBH VDD VSS phasegen_drv
XG19 inj_d c6 ir1 VDD VSS phasegen_nand2
XI15 ir1 ir2 VDD VSS phasegen_inv
XO14 ir2 IR VDD VSS phasegen_drv

* static levels
XI16 R10U_L r10ub VDD VSS phasegen_inv
XO15 r10ub R10U VDD VSS phasegen_drv
XI17 R1N_L r1nb VDD VSS phasegen_inv
XO16 r1nb R1N VDD VSS phasegen_drv
XI18 GB1_L gb1b VDD VSS phasegen_inv
XO17 gb1b GB1 VDD VSS phasegen_drv
XI19 GB2_L gb2b VDD VSS phasegen_inv
XO18 gb2b GB2 VDD VSS phasegen_drv
XI20 GB3_L gb3b VDD VSS phasegen_inv
XO19 gb3b GB3 VDD VSS phasegen_drv
XI21 TEST_L testb VDD VSS phasegen_inv
XO20 testb TEST VDD VSS phasegen_drv
XO21 TEST PEN VDD VSS phasegen_drv

* estimated wire loads on the outputs that run across the macro
Cw1 ONA VSS 50f
Cw2 ONB VSS 50f
Cw3 RSTA VSS 50f
Cw4 RSTB VSS 50f
Cw5 TAPA VSS 50f
Cw6 TAPB VSS 50f
Cw7 AZ VSS 50f
Cw8 REF VSS 50f
Cw9 CMA VSS 50f
Cw10 CMB VSS 50f
Cw23 CMBI VSS 50f
Cw24 CMAI VSS 50f
Cw11 ITN VSS 30f
Cw12 IR VSS 30f
Cw13 IBH VSS 30f
Cw14 IBL VSS 30f
Cw15 PRE VSS 50f
.ends phasegen
