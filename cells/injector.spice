* injector: test-mode charge injector, Ctest = 1 pF MIM, packet Ctest * (VREFH - VREFL) = 0.5 pC.
* Ctest from TI (top) to the bottom node BOT; the switch TI-INN (ITN) belongs to int_core. The
* firing order is in doc/blocks.md: the packet leaves INN's bank after the make, and Ctest is
* recharged with TI off INN (R5).
* Only the top-plate switch's charge reaches INN: IR's turn-off charge lands on TI and moves
* with it. IR is an NMOS W=0.84 L=0.15 with a half-size dummy (W=0.42, source and drain on TI,
* gate IR inverted): channel and overlap charge cancel to first order (budget 0.25 fC, 0.05 %).
* The bottom-plate switches' charge goes to BOT, which IBL then holds at VREFL: no error.
.subckt injector TI VREFR VREFH VREFL IR IBH IBL VDD VSS
* local inverters (IR for the dummy, IBH for the TG's PMOS)
XMI1 IRB IR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 IRB IR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3 IBHB IBH VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 IBHB IBH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Ctest: 22.2 x 22.2 um cap_mim_m3_1, about 1 pF
XCT TI BOT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* IR: TI-VREFR, NMOS (VREFR 0.40 V: Vgs 1.2 V at 1.62 V), Ron about 3 kOhm, tau 3 ns
XMIR VREFR IR TI VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* dummy: half of IR's channel, both ends on TI, gate IRB
XMIRD TI IRB TI VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* IBH: BOT-VREFH (0.90 V), transmission gate (NMOS alone is weak at 0.9 V and 1.62 V)
XMBHN VREFH IBH BOT VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBHP VREFH IBHB BOT VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IBL: BOT-VREFL (0.40 V), NMOS, Ron about 1 kOhm: tau 1 ns with Ctest
XMBL VREFL IBL BOT VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CwTI TI VSS 20f $ estimated wire load
CwB BOT VSS 20f $ estimated wire load
.ends injector
