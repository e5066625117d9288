* fathomreadout: phasegen, the ordered non-overlapping switch drivers
*
* Makes every sub-edge order of docs/blocks.md from the bench clock CLK and the sequencer's
* levels (*_L, which change a little after CLK's edges). Transistor gates and delay chains
* only. A tapped chain of unit delays (about 0.5 ns each at tt) gives c0..c11 after CLK; a
* chain of slow delays gives cs20 and cs21 (about 20 and 21 ns) and ct60 (about 75 ns). Every
* output is a gate of delayed copies of CLK, so the order holds at every corner (the units
* scale together); only the absolute times move.
*
* CLK rising:  c0  AZ off (the sample)           AZ  = NOR(c0, cs21)
*              c1  taps off                       TAP = NOR(c1, ct60), TAPx = TAP.ONx'.!PARK'
*              c2  incoming bank leaves reset     RSTx = !ONx'.!RWIN + PARK',  RWIN = c2.!c8
*              c3  break: both banks off          ONx = ONx'.!BRK,  BRK = c3.!c6
*              c6  make: incoming bank on         (t_gap = c6 - c0, about 3 ns)
*              c5..c8 injector (INJ'): IBH off c5, IR off c6, ITN on c7, IBL on c8
*              c8  outgoing bank enters reset
*              c9  REF on (phi2)                  REF = OR(c9, cs20)
* CLK falling: c0  ITN off, c1 IBL off, c5 IBH on, c6 IR on (top to VREFR last)
*              cs20 REF off (phi2 held 20 ns after the edge: the user samples at the edge)
*              cs21 AZ on;  ct60 (about 75 ns) taps on the online bank: AZ has settled
*              for more than 50 ns, over 5 time constants (R4)
* CMFB phases: CMA = c10.c0 (CLK high), CMB = NOR(c1, c11) (CLK low), never overlapping.
* No bank selected (ONA' and ONB' both low) is taken as the park of bank A (R6).
* ONx', INJ', PARK' are the levels delayed by four units. The sequencer's flops switch them
* within about a unit of c0, so ONx' changes inside the break window [c3, c6] with about
* two units of margin on either side: the outgoing bank always breaks before the incoming
* one makes, and neither moves before the sample.
* Static levels (R10U, R1N, GB1..3, TEST) are buffered; PEN = !TEST enables the potentiostat.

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

* slow delay, about 7 ns at tt: long-channel inverters (L = 2 um) into 4 x 1 um gate
* capacitors (about 33 fF), restored by a logic inverter pair so the next stage sees a
* sharp edge
.subckt phasegen_sdly A Y VDD VSS
XMN1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1 VSS m VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI1 m mb VDD VSS phasegen_inv
XMN2 n mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 n mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2 VSS n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2 n Y VDD VSS phasegen_inv
.ends

* ---------------------------------------------------------------- the block
.subckt phasegen CLK ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L
+ ONA ONB RSTA RSTB TAPA TAPB AZ REF CMA CMB ITN IR IBH IBL R10U R1N GB1 GB2 GB3 TEST PEN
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
* slow chain: cs20 = c0 + 3 slow stages, cs21 = cs20 + 2 units, ct60 = cs20 + 8 slow stages
XS1 c0 s1 VDD VSS phasegen_sdly
XS2 s1 s2 VDD VSS phasegen_sdly
XS3 s2 cs20 VDD VSS phasegen_sdly
XS4 cs20 s4 VDD VSS phasegen_dly
XS5 s4 cs21 VDD VSS phasegen_dly
XS6 cs20 s6 VDD VSS phasegen_sdly
XS7 s6 s7 VDD VSS phasegen_sdly
XS8 s7 s8 VDD VSS phasegen_sdly
XS9 s8 s9 VDD VSS phasegen_sdly
XS10 s9 s10 VDD VSS phasegen_sdly
XS11 s10 s11 VDD VSS phasegen_sdly
XS12 s11 s12 VDD VSS phasegen_sdly
XS13 s12 ct60 VDD VSS phasegen_sdly

* sequencer levels, delayed four units (ONx', PARK', INJ')
XLA1 ONA_L la1 VDD VSS phasegen_dly
XLA2 la1 la2 VDD VSS phasegen_dly
XLA3 la2 la3 VDD VSS phasegen_dly
XLA4 la3 ona_d VDD VSS phasegen_dly
XLB1 ONB_L lb1 VDD VSS phasegen_dly
XLB2 lb1 lb2 VDD VSS phasegen_dly
XLB3 lb2 lb3 VDD VSS phasegen_dly
XLB4 lb3 onb_d VDD VSS phasegen_dly
XLP1 PARK_L lp1 VDD VSS phasegen_dly
XLP2 lp1 lp2 VDD VSS phasegen_dly
XLP3 lp2 lp3 VDD VSS phasegen_dly
XLP4 lp3 park_d VDD VSS phasegen_dly
XLI1 INJ_L li1 VDD VSS phasegen_dly
XLI2 li1 li2 VDD VSS phasegen_dly
XLI3 li2 li3 VDD VSS phasegen_dly
XLI4 li3 inj_d VDD VSS phasegen_dly

* no bank selected (both ONx' low: before the logic's first event, or a fault of it) is taken
* as the park: bank A online with its plates shorted, so WE is never left unheld (R6)
XG20 ona_d onb_d nob VDD VSS phasegen_nor2
XG21 ona_d nob onaeb VDD VSS phasegen_nor2
XI22 onaeb ona_e VDD VSS phasegen_inv
XG22 park_d nob parkeb VDD VSS phasegen_nor2
XI23 parkeb park_e VDD VSS phasegen_inv

* windows: BRK = c3.!c6 (both banks off), RWIN = c2.!c8 (no bank enters reset)
XI4 c6 c6b VDD VSS phasegen_inv
XG1 c3 c6b brkb VDD VSS phasegen_nand2
XI6 c8 c8b VDD VSS phasegen_inv
XG2 c2 c8b rwinb VDD VSS phasegen_nand2

* bank switches: ONx = ONx'.!BRK (bank A with the no-bank park)
XG3 ona_e brkb onab VDD VSS phasegen_nand2
XO1 onab ONA VDD VSS phasegen_drv
XG4 onb_d brkb onbb VDD VSS phasegen_nand2
XO2 onbb ONB VDD VSS phasegen_drv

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

* PGA phases: AZ = NOR(c0, cs21); REF = OR(c9, cs20)
XG9 c0 cs21 az1 VDD VSS phasegen_nor2
XI12 az1 az2 VDD VSS phasegen_inv
XO5 az2 AZ VDD VSS phasegen_drv
XG10 c9 cs20 ref1 VDD VSS phasegen_nor2
XO6 ref1 REF VDD VSS phasegen_drv

* taps: TAP = NOR(c1, ct60); TAPx = TAP.ONx'.!PARK'
XG11 c1 ct60 tap VDD VSS phasegen_nor2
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
Cw11 ITN VSS 30f
Cw12 IR VSS 30f
Cw13 IBH VSS 30f
Cw14 IBL VSS 30f
.ends phasegen
