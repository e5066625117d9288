# fathomreadout: blocks, ports and switch timing

One block a file in `cells/`, one `.subckt` named as the file (local helper subcircuits, such as
a transmission gate, may sit in the same file under the block's name as prefix,
`int_banks_tg`). Every block runs from VDD/VSS (1.62 to 1.98 V), on sky130 1.8 V devices
(`sky130_fd_pr__nfet_01v8`, `__pfet_01v8`, `__pfet_01v8_lvt`, `__nfet_01v8_lvt`), MIM
capacitors `sky130_fd_pr__cap_mim_m3_1` and poly resistors `sky130_fd_pr__res_high_po_*`.
Every MOS carries ad/as/pd/ps. Estimated wire loads are plain capacitors named `Cw*` with the
comment "estimated wire load"; they go once the block is drawn.

## Conventions

- **Control inputs** are single-rail logic levels, active high, 0 / VDD, with real edges. A block
  makes the complements it needs with its own local inverters.
- **Bias currents** `IB` are 2 uA flowing *into* the block, sourced by the bias block's PMOS
  mirror; the block sinks them in its own diode-connected NMOS and derives every bias it needs.
- **Levels (bench, typical)**: VREFL 0.40 V (the working-electrode potential, quiet pin net),
  VREFH 0.90 V, VCM 0.65 V (midpoint of VREFL and VREFH), VSET = VREFL + E.
- **Sign**: Iw is the current flowing *out of* the WE pin into the cell. Vout = V(VOUTP) -
  V(VOUTN) = Iw * Tint / Cint * Cin / Cf (equation (1)). The injector's packet is a positive Iw.

## Ports

| cell | ports (in order) | notes |
|---|---|---|
| bias | `IBIAS TEST VREFL VREFH VCM VCMR VREFR IB_INT IB_PGA IB_CTRL IB_REBUF VDD VSS` | IBIAS: the bench sources 2 uA into the pin. TEST high: master current from a poly resistor off VREFH. VCM: poly divider VREFL..VREFH, MIM-decoupled, feeds CMFBs and the buffers only. VCMR, VREFR: class-AB buffers of VCM and VREFL (about 35 uA each) that carry the bank reset charge (R1). IB_*: 2 uA each, sourced out |
| int_core | `INP INN OUTP OUTN TA TB TI VCM VCMR IB ONA ONB ITN CMA CMB VDD VSS` | FD folded-cascode OTA, PMOS inputs about 1000 um2 each, SC-CMFB refreshed from VCMR on CMA (the top wires phasegen's CMAI) and shared on CMB (CMBI) (R13), CM keeper against VCM (R12, R16), a bleed of 1.21 MOhm (tt) from the CMFB node to VBN that the keeper overdrives (the park's DC path, R25, R32); switches on INN: TA-INN (ONA), TB-INN (ONB), TI-INN (ITN) |
| int_banks | `OUTP OUTN TA TB TP TN VCMR VREFR ONA ONB RSTA RSTB TAPA TAPB PRE R10U R1N VDD VSS` | OUTP and OUTN preset to VCMR on PRE (R10); per bank X: C4 (4 pF) TX-BX always, C46 (46 pF) TX to a bottom node switched to BX (R10U) or to VCMR (else); BX-OUTP (ONX); reset TX-VREFR and BX-VCMR (RSTX); Kelvin taps BX-TP and TX-TN (TAPX); band-limit load on OUTP and OUTN (R1N). The NMOS on a bank's top plate (INN while online) sit in an isolated p-well on VREFR, so their junctions see only mV and leak almost nothing into WE |
| injector | `TI VREFR VREFH VREFL IR IBH IBL VDD VSS` | Ctest 1 pF MIM from TI to the bottom node; TI-VREFR (IR), bottom-VREFH (IBH), bottom-VREFL (IBL) |
| pga_ota | `INP INN OUTP OUTN VCM VCMR IB CMA CMB VDD VSS` | FD folded cascode, same topology as the integrator OTA, SC-CMFB refreshed from VCMR, CM keeper against VCM |
| pga_sc | `TP TN XP XN OUTP OUTN VCMR VREFR AZ REF GB1 GB2 GB3 VDD VSS` | XP/XN: the PGA OTA's inputs INP/INN; OUTP/OUTN: its outputs. P side: Cin from TP to XP, Cf from OUTN to XP; N side: Cin from TN to XN, Cf from OUTP to XN. Cu = 1 pF, Cf = Cu. Cin = 2 Cu fixed + 2 Cu (GB1) + 4 Cu (GB2) + 8 Cu (GB3): x2, x4, x8, x16. AZ: XP-OUTN and XN-OUTP shorted (auto-zero). REF: TP to VCMR, TN to VREFR (phi2). An unselected Cin section keeps its bottom plate on its reference in both phases and its top plate leaves XP/XN for VCMR (otherwise its 14 pF would stay on the summing node and cut the feedback factor at x2 from about 0.29 to 1/17) |
| ctrl_amp | `VSET REB INN VREFL CE IB EN R1N R10U VDD VSS` | two-stage Miller, differential-difference input, PMOS-lvt devices of 1000 um2 at about 14 uA each: pair 1 (VSET +, REB -), pair 2 (INNF +, VREFL -), INNF being INN through a low-pass RF / 40 pF: on the 10 uA range (R10U high) a switch shorts 0.77 of RF's 0.86 MOhm, about 46 kHz, 17 times under 800 kHz (R20); on 100 nA the whole RF, 4.6 kHz, 22 times under 100 kHz (R15). CE = A * ((VSET - REB) + (INNF - VREFL)). One degenerated NMOS mirror a pair, summed at Y. The WE sense is in the loop on every range, so the cell's interface follows WE and Rct carries none of the signal; with R1N high (1 nA) the low-pass resistor's far end opens and two switches put INN straight onto INNF (and CF), since any resistor there sets the interface's noise (sqrt(4kT RF) across Rct). The switches of the sense path sit in an isolated p-well on VREFL, so their junctions leak nothing into WE. Without the sense a range loses Iw * Zin / Rct (100 nA, 0.85 % at x2) or V(OUTP) / A over Rct (1 nA, 3 to 7 %; doc/failures.md). One compensation on every range (50 pF, crossover about 0.4 MHz, near 0.1 MHz with the 1 nA range's input impedance; stabpstat 77.2 / 75.4 / 68.0 deg at tt / ss_cold / ff_hot, worst of the three modes, signoff sim). EN low: off, CE high-Z, the sense path open and CF held on VREFL |
| re_buf | `RE OUT IB EN VDD VSS` | unity buffer, two-stage Miller, PMOS-lvt pair of 1000 um2 at about 14 uA a device, degenerated NMOS mirror; EN low: off |
| phasegen | `CLK ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L ONA ONB RSTA RSTB TAPA TAPB PRE AZ REF CMA CMB CMAI CMBI ITN IR IBH IBL R10U R1N GB1 GB2 GB3 TEST PEN VDD VSS` | transistor gates and delay chains; makes every sub-edge order below from CLK and the sequencer's levels (`*_L`); latches the bank, park and injector levels inside its break window (R19) |
| ovr_comp | `OUTP OUTN VREFH VREFL CLK OVR VDD VSS` | over-range (R6): two continuous differential-difference comparators, OUTP - OUTN against +-1.2 (VREFH - VREFL) (PMOS-lvt inputs on VDD, a width ratio of 1.2 on one L), and a flip-flop that takes "either over" at CLK's rising edge and holds it as OVR for the period; about 4 uA, no current in the logic with CLK at a rail. Built and judged on its own (bench ovrcomp); not yet instantiated in readout (signoff/pending, ovr-wiring) |
| readout (top) | `WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK ONA_L ... TEST_L VDD VSS` | wires the cells; not a listed cell; .included by the decks. cells/readout.spice holds two subcircuits on one netlist of the analog wiring (cells/readout_analog.inc, read into both, so the instance names xro.xctrl, xro.xint, ... are the same in both): `readout` (the analog blocks, then phasegen) and `readout_analog` (the analog blocks alone, ports `WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN`, then phasegen's outputs `ONA ... PEN` as in phasegen's row, then `VDD VSS`), for DC decks that give the phase nets as levels (pstat). phasegen is instantiated last, so the analog blocks draw the same mismatch sample in both and a change of phasegen moves no analog draw |

## Switch timing (per period T; CLK from the bench, about 50 % duty)

The sequencer sets the bank, park and injector levels of the window that starts at a rising
edge at the falling edge before it (R19); phasegen latches them inside its break window, so no
order rests on the logic's delay. The PGA's CMFB phases: CMA while CLK is high (inside phi2),
CMB while CLK is low (inside phi1), never overlapping. The integrator's: CMBI (share) from the
preset to about 30 ns after the make, while OUTP and OUTN sit at VCMR, then CMAI (refresh) for
the rest of CLK high, two units later; both off while CLK is low (a share at mid-window kicked
WE, doc/failures.md). Times are after CLK crosses mid-supply, at
tt (phasegen bench): a unit of the delay chain is about 0.5 ns; the order holds at every corner
since every phase is a gate of delayed copies of CLK.

CLK rising, in this order:

1. AZ off: the PGA's top plates open, the sample (c0, about 0.7 ns)
2. TAPx off the outgoing bank (c1)
3. RSTy off: the incoming bank leaves reset (c2)
4. ONx off: the outgoing bank leaves INN and OUTP (break, c3); the latches take the next
   window's levels
5. PRE: OUTP and OUTN preset to VCMR (c4 to c6, about 0.9 ns, R10)
6. ONy on: the incoming bank joins (make, c6 and three gates), after PRE is released;
   t_gap = (6) - (1), 3.0 ns at tt; CMBI from c6 for about 30 ns, then CMAI
7. injector fires, when INJ: IBH off (c5), IR off (c6), ITN on (c7), IBL on (c8)
8. RSTx on for the outgoing bank (c8); REF on: the PGA amplifies (phi2, c9)

CLK falling: the PGA output is valid while CLK is high; the user samples it at CLK's falling
edge (DVALID's), and phi2 is held about 20 ns after that edge (hold time). Then:

1. injector top off INN (ITN off, c0), bottom off VREFL (IBL, c1), on VREFH (IBH, c5), top
   to VREFR (IR on, c6)
2. AZ on (about 20 ns at tt): the PGA auto-zeroes with its bottom plates still on the references
3. REF off: the plates leave the references once the auto-zero and the integrator CMFB's kick
   on WE have settled (a plate that moves while the N tap is closed moves Cin times that into
   INN: R4). 10 uA range (R10U high, x2): about 190 ns at tt (phasegen bench). 100 nA and
   1 nA ranges: 3.00 us at tt, 3.67 us at ss_cold, 2.50 us at ff_hot (the phasegen deck run at
   100 kHz on RANGE 1, once), because at x16 the auto-zero from a full-scale read takes about
   1 us to settle (chain100n waveforms) and what still drifts after the taps close reads as
   leakage (doc/failures.md). So the low ranges need a half period of more than about 4 us: a
   clock of at most about 100 kHz (125 kHz at tt)
4. TAPy on the online bank, about 15 ns after REF off (205 ns at tt, 168 ns at ff_hot, 259 ns at
   ss_cold on the 10 uA range, phasegen bench)

Park (RST_N low, or no bank latched): bank A online (ONA) with its reset level RSTA high as
well; int_banks decodes ON and RST both high as the park and shorts the bank's plates with a
T-switch, so the integrator is a follower and holds WE where it holds it while integrating;
bank B in reset; no preset. PARK_L sets phasegen's latches at once; the park ends at the first
rising edge after the falling edge that clears it. phasegen takes "no bank latched" as the
park too, so WE is never left unheld, whatever the logic gives (R6).

## Common-mode loops

Both OTAs' switched-capacitor CMFBs set the output CM while clocked, refreshed from VCMR (R13).
Each OTA also has a CM keeper, a weak continuous-time loop into the CMFB node, so that the CM is
defined at DC and with the clock stopped: source followers on both outputs into a poly
resistor pair, whose midpoint is compared once with a replica follower on VCM (R12, R16),
about 2.5 uA; it is a slow integral term under the switched-capacitor loop.

## int_core layout

![int_core layout](int_core_layout.png)

`layout/int_core.py` (klayout.db, `make layout`) draws int_core flat in one cell, 220.4 x 412.1 um
(90,823 um2 bounding box). Every block is left-aligned against one routing spine at the left
(a met3 line a net, 42 nets at 0.8 um pitch: clocks and switch controls between VDD and VSS, then
the switched CMFB plates, then the analog nets, OUTP and OUTN either side of CMFB). Each row of
transistors has a gate channel below it (li stubs to met2 tracks) and a source/drain channel above
it (met1 strips to met2 tracks); the tracks run left to the spine. Bottom to top:

- res_high_po_0p35 stack: rp and rn (970 um each) as 8 straight segments of 121.25 um in series,
  rcn (73 um) and rcp (85 um) as 2 segments each; li joins at alternate ends, every terminal at the
  left end beside the spine.
- NMOS in a p+ guard ring (VSS): the CMFB transmission-gate halves, the clock and switch-dummy
  inverters and the keeper's NMOS; the cascodes (80/2 as 10 fingers of 8) and their 16/2 replica;
  the 55 sink units (8/16) in five rows of 11 fingers, FP and FN units interleaved, the VBN diode in
  the middle row.
- PMOS in an n-well with an n+ guard ring (VDD): the 54 units (8/8) in three rows of nine
  two-finger units, tail, PKP and PKN interleaved; the cascodes and replica; the CMFB PMOS halves,
  inverters and the keeper's mirrors. In both rings every row has a tap bar joined to the ring
  (Magic's latch-up rules ask for a tap within 15 um).
- The keeper's lvt followers (20/0.5 as 2 x 10), each in its own n-well tied to its source.
- The input pair: 4 + 4 lvt devices of 80/3, each two 40 um fingers on a shared drain, ABBA over
  BAAB (common centroid in both axes), in a TAIL n-well with TAIL taps at both ends. The INN switches
  and their half-size dummies sit just right of it. INN runs only on met2 tracks between VSS tracks
  in the pair's two rows and on one local met3 line between two VSS met3 lines, where the INN port
  is labelled.
- Beside the pair, over the PMOS ring: Cs P and N (49.85 um, 5 pF) side by side, Cc P and N
  (35.2 um, 2.5 pF) side by side under them. Each plate has its own met4 wire to the spine; the Cc
  wires pass under and the Cs wires over the span of the INN line.
- Right of the capacitors: the CMFB bleed (CMFB to VBN, res_high_po_0p35, 12 upright segments of
  101.05 um in series, 1.21 MOhm at tt), joined as the keeper's stack; both terminals at its top
  end, two met2 wires above the block to the spine. With the clock stopped every switch on CMFB is
  off: the bleed gives the park's CMFB node a DC path, and the keeper (75 nA) overdrives it
  (R25, R32; doc/failures.md).

Sign-off (`signoff run signoff/int_core.toml`, this tree with the bleed, 2026-12-24): DRC zero
errors in KLayout's deck and Magic's full rules (antenna and density rules not run); LVS: circuits
match uniquely (91 devices and 44 nets after parallel devices and series resistors are merged);
extraction (C only) 5,683 fF of wiring, of which INN 117 fF (the schematic's estimate was 150 fF),
OUTP 220 fF and OUTN 227 fF (estimates 50 fF; 144 and 138 fF of them to CMFB, beside the 2.5 pF Cc);
intota's DC gain on the extraction 80.42 dB (tt), 82.03 dB (ss_cold), 75.29 dB (ff_hot). The planted
fault tests/faults/layout_pair_finger_wrong_input.patch is caught by LVS.
