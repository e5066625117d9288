stabint: integrator loop phase margins (differential loop over four ranges and modes, CMFB loop)
* Loop gain T of each loop at its frozen switch state, by Middlebrook's double injection at the
* loop's break point: run 1, a series voltage probe Vi: Tv = -V(return)/V(forward); run 2, a shunt
* current probe Ii into the forward node: Ti = -I(Vi)/(I(Vi) + Ii); T = (Tv*Ti - 1)/(Tv + Ti + 2).
* pm_deg = 180 - |phase(T)|, phase in (-180, 180], at the falls of |T| through 1 (first and last, the
* worse; the keeper's integral term made the unwrapped phase start a turn away); a loop whose |T|
* never falls through 1 prints no margin and the deck prints no figure (the code is checked in
* stabint_check.sp). With the cell, |T| is below 1 at 1 Hz (Rct), rises through 1 and falls again.
* Differential loop: break on the wire from int_core's OUTP to int_banks' OUTP (the only path of the
* bank feedback; the CMFB senses OUTP inside the core and stays closed). Cases, each its own copy:
*   1  10 uA test mode: WE open, 50 pF bank, injector top on INN (ITN), 5 pF WE-sense gate, x2 taps (2 pF)
*   2  10 uA with the cell, Iw = 10 uA, taps x2 (2 pF)
*   3  100 nA with the cell: 4 pF bank (C46 on VCMR), taps x16 (16 pF), Iw = 100 nA
*   4  1 nA with the cell: as 3 with the band-limit load (R1N), Iw = 1 nA
* CMFB loop: built from int_core's schematic subcircuits (int_core_ota, int_core_cmfb, int_core_cmk, int_core_sw;
* build/cells/int_core_parts.spice, from `make layout`), which int_core wires the same way, so that
* the break can sit at the gate of the controlled sinks (a net inside the extracted int_core; cases
* 1 to 4 simulate the extraction):
*   5  10 uA test-mode load, CMFB frozen in CMA (Cc alone)   6  same, frozen in CMB (Cs across Cc)
*   7  1 nA load with the band-limit load, CMB
* Cell (Randles, per docs): WE -(Rct 1 MOhm || Cdl 200 pF || Iw)- interface -Rs 1 kOhm- solution,
* solution -Rce 1 kOhm- a quiet bench source at VREFL standing for CE held by the control amplifier.
* DC: bench-only servos through 1e12 H inductors (a short at DC, 6e12 Ohm at 1 Hz): each bank holds
* 0.25 V (its reset charge: OUTP 0.65 V, INN 0.40 V) and carries Iw to INN as in mid-window; the CMFB
* node sits at its switched steady state VBN + CM - VCM. None of them is seen above 0.01 Hz.
* .nodeset: without it the op of case 7 fell into a false state (CMFB node at -0.55 V opens the
* CMA switch onto VBN, which the servo then follows down).

.param vrefl=0.40 vcm=0.65 vm=1 im=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}               ; bench: VCM from the bias block's divider (quiet)
Vhi hi 0 {vdd}
Vlo lo 0 0

* ---- case 1 ----
Vrefl1 nrefl1 0 {vrefl}     ; bench: VREFL pin source
Rrefl1 nrefl1 inp1 100      ; bench: its 100 Ohm
Vvcmr1 nvcmr1 0 {vcm}       ; bench: VCMR class-AB buffer
Rvcmr1 nvcmr1 vcmr1 20      ; bench: buffer output impedance
Vvrefr1 nvrefr1 0 {vrefl}   ; bench: VREFR class-AB buffer
Rvrefr1 nvrefr1 vrefr1 20   ; bench: buffer output impedance
Ib1 vdd ib1 2u                ; bench: 2 uA bias into IB
xdut1 inp1 inn1 a1 outn1 ta1 tb1 ti1 vcm vcm ib1 hi lo hi hi lo vdd vss int_core
xbk1 b1 outn1 ta1 tb1 tp1 tn1 vcmr1 vrefr1 hi lo lo hi hi lo lo hi lo vdd vss int_banks
Vi1 a1 b1 dc 0 ac {vm}   ; probe: series voltage injection (return -> forward)
Ii1 0 b1 dc 0 ac {im}       ; probe: shunt current injection into the forward node
Cinj1 ti1 vrefr1 1p        ; bench: injector Ctest (bottom on a reference: AC ground)
Cgate_dda1 inn1 vss 5p       ; bench: the control amplifier's WE-sense gate
Cpga_p1 tp1 vrefr1 2p   ; bench: PGA Cin from the P tap to its virtual ground
Cpga_n1 tn1 vrefr1 2p   ; bench: PGA Cin from the N tap
Lsrv1 b1 nsr1 1e12        ; bench servo: DC path across the online bank
Vsrv1 nsr1 inn1 0.25       ; bench servo: the bank's reset charge, 0.25 V
.nodeset v(ib1)=0.75 v(xdut1.cmfb)=0.75 v(a1)=0.65 v(outn1)=0.65 v(inn1)=0.4  ; steer the op away from a false one
Bcm1 ncm1 0 v = v(ib1) + (v(a1)+v(outn1))/2 - v(vcm)  ; bench servo: SC-CMFB steady state
Lcm1 ncm1 xdut1.cmfb 1e12

* ---- case 2 ----
Vrefl2 nrefl2 0 {vrefl}     ; bench: VREFL pin source
Rrefl2 nrefl2 inp2 100      ; bench: its 100 Ohm
Vvcmr2 nvcmr2 0 {vcm}       ; bench: VCMR class-AB buffer
Rvcmr2 nvcmr2 vcmr2 20      ; bench: buffer output impedance
Vvrefr2 nvrefr2 0 {vrefl}   ; bench: VREFR class-AB buffer
Rvrefr2 nvrefr2 vrefr2 20   ; bench: buffer output impedance
Ib2 vdd ib2 2u                ; bench: 2 uA bias into IB
xdut2 inp2 inn2 a2 outn2 ta2 tb2 ti2 vcm vcm ib2 hi lo lo hi lo vdd vss int_core
xbk2 b2 outn2 ta2 tb2 tp2 tn2 vcmr2 vrefr2 hi lo lo hi hi lo lo hi lo vdd vss int_banks
Vi2 a2 b2 dc 0 ac {vm}   ; probe: series voltage injection (return -> forward)
Ii2 0 b2 dc 0 ac {im}       ; probe: shunt current injection into the forward node
Cinj2 ti2 vrefr2 1p        ; bench: injector Ctest (bottom on a reference: AC ground)
Rir2 ti2 vrefr2 1k        ; bench: injector top held at VREFR by IR
Cgate_dda2 inn2 vss 5p       ; bench: the control amplifier's WE-sense gate
Cpga_p2 tp2 vrefr2 2p   ; bench: PGA Cin from the P tap to its virtual ground
Cpga_n2 tn2 vrefr2 2p   ; bench: PGA Cin from the N tap
Cdl2 inn2 nif2 200p        ; bench cell: double-layer capacitance
Rct2 inn2 nif2 1meg        ; bench cell: charge-transfer resistance
Iiw2 inn2 nif2 10u        ; bench cell: Iw, out of WE into the cell
Rs2 nif2 nsol2 1k          ; bench cell: solution resistance
Rce2 nsol2 nce2 1k         ; bench cell: counter-electrode side
Vce2 nce2 0 {vrefl}        ; bench: CE held by the control amplifier (quiet)
Lsrv2 b2 nsr2 1e12        ; bench servo: DC path across the online bank
Vsrv2 nsr2 inn2 0.25       ; bench servo: the bank's reset charge, 0.25 V
.nodeset v(ib2)=0.75 v(xdut2.cmfb)=0.75 v(a2)=0.65 v(outn2)=0.65 v(inn2)=0.4  ; steer the op away from a false one
Bcm2 ncm2 0 v = v(ib2) + (v(a2)+v(outn2))/2 - v(vcm)  ; bench servo: SC-CMFB steady state
Lcm2 ncm2 xdut2.cmfb 1e12

* ---- case 3 ----
Vrefl3 nrefl3 0 {vrefl}     ; bench: VREFL pin source
Rrefl3 nrefl3 inp3 100      ; bench: its 100 Ohm
Vvcmr3 nvcmr3 0 {vcm}       ; bench: VCMR class-AB buffer
Rvcmr3 nvcmr3 vcmr3 20      ; bench: buffer output impedance
Vvrefr3 nvrefr3 0 {vrefl}   ; bench: VREFR class-AB buffer
Rvrefr3 nvrefr3 vrefr3 20   ; bench: buffer output impedance
Ib3 vdd ib3 2u                ; bench: 2 uA bias into IB
xdut3 inp3 inn3 a3 outn3 ta3 tb3 ti3 vcm vcm ib3 hi lo lo hi lo vdd vss int_core
xbk3 b3 outn3 ta3 tb3 tp3 tn3 vcmr3 vrefr3 hi lo lo hi hi lo lo lo lo vdd vss int_banks
Vi3 a3 b3 dc 0 ac {vm}   ; probe: series voltage injection (return -> forward)
Ii3 0 b3 dc 0 ac {im}       ; probe: shunt current injection into the forward node
Cinj3 ti3 vrefr3 1p        ; bench: injector Ctest (bottom on a reference: AC ground)
Rir3 ti3 vrefr3 1k        ; bench: injector top held at VREFR by IR
Cgate_dda3 inn3 vss 5p       ; bench: the control amplifier's WE-sense gate
Cpga_p3 tp3 vrefr3 16p   ; bench: PGA Cin from the P tap to its virtual ground
Cpga_n3 tn3 vrefr3 16p   ; bench: PGA Cin from the N tap
Cdl3 inn3 nif3 200p        ; bench cell: double-layer capacitance
Rct3 inn3 nif3 1meg        ; bench cell: charge-transfer resistance
Iiw3 inn3 nif3 100n        ; bench cell: Iw, out of WE into the cell
Rs3 nif3 nsol3 1k          ; bench cell: solution resistance
Rce3 nsol3 nce3 1k         ; bench cell: counter-electrode side
Vce3 nce3 0 {vrefl}        ; bench: CE held by the control amplifier (quiet)
Lsrv3 b3 nsr3 1e12        ; bench servo: DC path across the online bank
Vsrv3 nsr3 inn3 0.25       ; bench servo: the bank's reset charge, 0.25 V
.nodeset v(ib3)=0.75 v(xdut3.cmfb)=0.75 v(a3)=0.65 v(outn3)=0.65 v(inn3)=0.4  ; steer the op away from a false one
Bcm3 ncm3 0 v = v(ib3) + (v(a3)+v(outn3))/2 - v(vcm)  ; bench servo: SC-CMFB steady state
Lcm3 ncm3 xdut3.cmfb 1e12

* ---- case 4 ----
Vrefl4 nrefl4 0 {vrefl}     ; bench: VREFL pin source
Rrefl4 nrefl4 inp4 100      ; bench: its 100 Ohm
Vvcmr4 nvcmr4 0 {vcm}       ; bench: VCMR class-AB buffer
Rvcmr4 nvcmr4 vcmr4 20      ; bench: buffer output impedance
Vvrefr4 nvrefr4 0 {vrefl}   ; bench: VREFR class-AB buffer
Rvrefr4 nvrefr4 vrefr4 20   ; bench: buffer output impedance
Ib4 vdd ib4 2u                ; bench: 2 uA bias into IB
xdut4 inp4 inn4 a4 outn4 ta4 tb4 ti4 vcm vcm ib4 hi lo lo hi lo vdd vss int_core
xbk4 b4 outn4 ta4 tb4 tp4 tn4 vcmr4 vrefr4 hi lo lo hi hi lo lo lo hi vdd vss int_banks
Vi4 a4 b4 dc 0 ac {vm}   ; probe: series voltage injection (return -> forward)
Ii4 0 b4 dc 0 ac {im}       ; probe: shunt current injection into the forward node
Cinj4 ti4 vrefr4 1p        ; bench: injector Ctest (bottom on a reference: AC ground)
Rir4 ti4 vrefr4 1k        ; bench: injector top held at VREFR by IR
Cgate_dda4 inn4 vss 5p       ; bench: the control amplifier's WE-sense gate
Cpga_p4 tp4 vrefr4 16p   ; bench: PGA Cin from the P tap to its virtual ground
Cpga_n4 tn4 vrefr4 16p   ; bench: PGA Cin from the N tap
Cdl4 inn4 nif4 200p        ; bench cell: double-layer capacitance
Rct4 inn4 nif4 1meg        ; bench cell: charge-transfer resistance
Iiw4 inn4 nif4 1n        ; bench cell: Iw, out of WE into the cell
Rs4 nif4 nsol4 1k          ; bench cell: solution resistance
Rce4 nsol4 nce4 1k         ; bench cell: counter-electrode side
Vce4 nce4 0 {vrefl}        ; bench: CE held by the control amplifier (quiet)
Lsrv4 b4 nsr4 1e12        ; bench servo: DC path across the online bank
Vsrv4 nsr4 inn4 0.25       ; bench servo: the bank's reset charge, 0.25 V
.nodeset v(ib4)=0.75 v(xdut4.cmfb)=0.75 v(a4)=0.65 v(outn4)=0.65 v(inn4)=0.4  ; steer the op away from a false one
Bcm4 ncm4 0 v = v(ib4) + (v(a4)+v(outn4))/2 - v(vcm)  ; bench servo: SC-CMFB steady state
Lcm4 ncm4 xdut4.cmfb 1e12

* ---- case 5: CMFB loop, core from its subcircuits, break at the controlled sinks' gate ----
Vrefl5 nrefl5 0 {vrefl}     ; bench: VREFL pin source
Rrefl5 nrefl5 inp5 100      ; bench: its 100 Ohm
Vvcmr5 nvcmr5 0 {vcm}       ; bench: VCMR class-AB buffer
Rvcmr5 nvcmr5 vcmr5 20      ; bench: buffer output impedance
Vvrefr5 nvrefr5 0 {vrefl}   ; bench: VREFR class-AB buffer
Rvrefr5 nvrefr5 vrefr5 20   ; bench: buffer output impedance
Ib5 vdd ib5 2u                ; bench: 2 uA bias into IB
xota5 inp5 inn5 outp5 outn5 cmg5 ib5 ib5 vdd vss int_core_ota
xcmfb5 outp5 outn5 cms5 vcm ib5 hi lo vdd vss int_core_cmfb
xcmk5 outp5 outn5 cms5 vcm ib5 vdd vss int_core_cmk  ; the CM keeper, beside the SC-CMFB on the return side
xswa5 ta5 inn5 hi vdd vss int_core_sw
xswb5 tb5 inn5 lo vdd vss int_core_sw
xswi5 ti5 inn5 hi vdd vss int_core_swi
Cwi5 inn5 vss 150f   ; wire loads as estimated before int_core was drawn (its extraction: INN 117 fF, OUTP 236 fF, OUTN 254 fF in all)
Cwp5 outp5 vss 50f
Cwn5 outn5 vss 50f
xbk5 outp5 outn5 ta5 tb5 tp5 tn5 vcmr5 vrefr5 hi lo lo hi hi lo lo hi lo vdd vss int_banks
Vi5 cms5 cmg5 dc 0 ac {vm}   ; probe: series voltage injection (return -> forward)
Ii5 0 cmg5 dc 0 ac {im}       ; probe: shunt current injection into the forward node
Cinj5 ti5 vrefr5 1p        ; bench: injector Ctest (bottom on a reference: AC ground)
Cgate_dda5 inn5 vss 5p       ; bench: the control amplifier's WE-sense gate
Cpga_p5 tp5 vrefr5 2p   ; bench: PGA Cin from the P tap to its virtual ground
Cpga_n5 tn5 vrefr5 2p   ; bench: PGA Cin from the N tap
Lsrv5 outp5 nsr5 1e12        ; bench servo: DC path across the online bank
Vsrv5 nsr5 inn5 0.25       ; bench servo: the bank's reset charge, 0.25 V
.nodeset v(ib5)=0.75 v(cms5)=0.75 v(outp5)=0.65 v(outn5)=0.65 v(inn5)=0.4  ; steer the op away from a false one
Bcm5 ncm5 0 v = v(ib5) + (v(outp5)+v(outn5))/2 - v(vcm)  ; bench servo: SC-CMFB steady state
Lcm5 ncm5 cms5 1e12

* ---- case 6: CMFB loop, core from its subcircuits, break at the controlled sinks' gate ----
Vrefl6 nrefl6 0 {vrefl}     ; bench: VREFL pin source
Rrefl6 nrefl6 inp6 100      ; bench: its 100 Ohm
Vvcmr6 nvcmr6 0 {vcm}       ; bench: VCMR class-AB buffer
Rvcmr6 nvcmr6 vcmr6 20      ; bench: buffer output impedance
Vvrefr6 nvrefr6 0 {vrefl}   ; bench: VREFR class-AB buffer
Rvrefr6 nvrefr6 vrefr6 20   ; bench: buffer output impedance
Ib6 vdd ib6 2u                ; bench: 2 uA bias into IB
xota6 inp6 inn6 outp6 outn6 cmg6 ib6 ib6 vdd vss int_core_ota
xcmfb6 outp6 outn6 cms6 vcm ib6 lo hi vdd vss int_core_cmfb
xcmk6 outp6 outn6 cms6 vcm ib6 vdd vss int_core_cmk  ; the CM keeper, beside the SC-CMFB on the return side
xswa6 ta6 inn6 hi vdd vss int_core_sw
xswb6 tb6 inn6 lo vdd vss int_core_sw
xswi6 ti6 inn6 hi vdd vss int_core_swi
Cwi6 inn6 vss 150f   ; wire loads as estimated before int_core was drawn (its extraction: INN 117 fF, OUTP 236 fF, OUTN 254 fF in all)
Cwp6 outp6 vss 50f
Cwn6 outn6 vss 50f
xbk6 outp6 outn6 ta6 tb6 tp6 tn6 vcmr6 vrefr6 hi lo lo hi hi lo lo hi lo vdd vss int_banks
Vi6 cms6 cmg6 dc 0 ac {vm}   ; probe: series voltage injection (return -> forward)
Ii6 0 cmg6 dc 0 ac {im}       ; probe: shunt current injection into the forward node
Cinj6 ti6 vrefr6 1p        ; bench: injector Ctest (bottom on a reference: AC ground)
Cgate_dda6 inn6 vss 5p       ; bench: the control amplifier's WE-sense gate
Cpga_p6 tp6 vrefr6 2p   ; bench: PGA Cin from the P tap to its virtual ground
Cpga_n6 tn6 vrefr6 2p   ; bench: PGA Cin from the N tap
Lsrv6 outp6 nsr6 1e12        ; bench servo: DC path across the online bank
Vsrv6 nsr6 inn6 0.25       ; bench servo: the bank's reset charge, 0.25 V
.nodeset v(ib6)=0.75 v(cms6)=0.75 v(outp6)=0.65 v(outn6)=0.65 v(inn6)=0.4  ; steer the op away from a false one
Bcm6 ncm6 0 v = v(ib6) + (v(outp6)+v(outn6))/2 - v(vcm)  ; bench servo: SC-CMFB steady state
Lcm6 ncm6 cms6 1e12

* ---- case 7: CMFB loop, core from its subcircuits, break at the controlled sinks' gate ----
Vrefl7 nrefl7 0 {vrefl}     ; bench: VREFL pin source
Rrefl7 nrefl7 inp7 100      ; bench: its 100 Ohm
Vvcmr7 nvcmr7 0 {vcm}       ; bench: VCMR class-AB buffer
Rvcmr7 nvcmr7 vcmr7 20      ; bench: buffer output impedance
Vvrefr7 nvrefr7 0 {vrefl}   ; bench: VREFR class-AB buffer
Rvrefr7 nvrefr7 vrefr7 20   ; bench: buffer output impedance
Ib7 vdd ib7 2u                ; bench: 2 uA bias into IB
xota7 inp7 inn7 outp7 outn7 cmg7 ib7 ib7 vdd vss int_core_ota
xcmfb7 outp7 outn7 cms7 vcm ib7 lo hi vdd vss int_core_cmfb
xcmk7 outp7 outn7 cms7 vcm ib7 vdd vss int_core_cmk  ; the CM keeper, beside the SC-CMFB on the return side
xswa7 ta7 inn7 hi vdd vss int_core_sw
xswb7 tb7 inn7 lo vdd vss int_core_sw
xswi7 ti7 inn7 lo vdd vss int_core_swi
Cwi7 inn7 vss 150f   ; wire loads as estimated before int_core was drawn (its extraction: INN 117 fF, OUTP 236 fF, OUTN 254 fF in all)
Cwp7 outp7 vss 50f
Cwn7 outn7 vss 50f
xbk7 outp7 outn7 ta7 tb7 tp7 tn7 vcmr7 vrefr7 hi lo lo hi hi lo lo lo hi vdd vss int_banks
Vi7 cms7 cmg7 dc 0 ac {vm}   ; probe: series voltage injection (return -> forward)
Ii7 0 cmg7 dc 0 ac {im}       ; probe: shunt current injection into the forward node
Cinj7 ti7 vrefr7 1p        ; bench: injector Ctest (bottom on a reference: AC ground)
Rir7 ti7 vrefr7 1k        ; bench: injector top held at VREFR by IR
Cgate_dda7 inn7 vss 5p       ; bench: the control amplifier's WE-sense gate
Cpga_p7 tp7 vrefr7 16p   ; bench: PGA Cin from the P tap to its virtual ground
Cpga_n7 tn7 vrefr7 16p   ; bench: PGA Cin from the N tap
Cdl7 inn7 nif7 200p        ; bench cell: double-layer capacitance
Rct7 inn7 nif7 1meg        ; bench cell: charge-transfer resistance
Iiw7 inn7 nif7 0        ; bench cell: Iw, out of WE into the cell
Rs7 nif7 nsol7 1k          ; bench cell: solution resistance
Rce7 nsol7 nce7 1k         ; bench cell: counter-electrode side
Vce7 nce7 0 {vrefl}        ; bench: CE held by the control amplifier (quiet)
Lsrv7 outp7 nsr7 1e12        ; bench servo: DC path across the online bank
Vsrv7 nsr7 inn7 0.25       ; bench servo: the bank's reset charge, 0.25 V
.nodeset v(ib7)=0.75 v(cms7)=0.75 v(outp7)=0.65 v(outn7)=0.65 v(inn7)=0.4  ; steer the op away from a false one
Bcm7 ncm7 0 v = v(ib7) + (v(outp7)+v(outn7))/2 - v(vcm)  ; bench servo: SC-CMFB steady state
Lcm7 ncm7 cms7 1e12

.control
set noaskquit
ac dec 20 1 1e9
let k = 1
let tv1 = -v(a1)/v(b1)
let tv2 = -v(a2)/v(b2)
let tv3 = -v(a3)/v(b3)
let tv4 = -v(a4)/v(b4)
let tv5 = -v(cms5)/v(cmg5)
let tv6 = -v(cms6)/v(cmg6)
let tv7 = -v(cms7)/v(cmg7)
alterparam vm=0
alterparam im=1
reset
ac dec 20 1 1e9
let pmd = 1000
let pmc = 1000
let nbad = 0
* case 1
let ti1 = -i(vi1)/(i(vi1) + 1)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let tdb1 = db(t1)
let tph1 = 180/pi*ph(t1)
let fc1 = -1
let fl1 = -1
meas ac fc1 when tdb1=0 fall=1
meas ac fl1 when tdb1=0 fall=last
if (fc1 > 0) & (fl1 > 0)
  meas ac ph1 find tph1 at=fc1
  meas ac phl1 find tph1 at=fl1
  let pm1 = 180 - abs(ph1)
  if 180 - abs(phl1) < pm1
    let pm1 = 180 - abs(phl1)
    let fc1 = fl1
  end
  echo "info: case 1: unity crossing $&fc1 Hz, phase margin $&pm1 deg"
  if pm1 < pmd
    let pmd = pm1
  end
else
  echo "error: case 1: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
end
* case 2
let ti2 = -i(vi2)/(i(vi2) + 1)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let tdb2 = db(t2)
let tph2 = 180/pi*ph(t2)
let fc2 = -1
let fl2 = -1
meas ac fc2 when tdb2=0 fall=1
meas ac fl2 when tdb2=0 fall=last
if (fc2 > 0) & (fl2 > 0)
  meas ac ph2 find tph2 at=fc2
  meas ac phl2 find tph2 at=fl2
  let pm2 = 180 - abs(ph2)
  if 180 - abs(phl2) < pm2
    let pm2 = 180 - abs(phl2)
    let fc2 = fl2
  end
  echo "info: case 2: unity crossing $&fc2 Hz, phase margin $&pm2 deg"
  if pm2 < pmd
    let pmd = pm2
  end
else
  echo "error: case 2: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
end
* case 3
let ti3 = -i(vi3)/(i(vi3) + 1)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let tdb3 = db(t3)
let tph3 = 180/pi*ph(t3)
let fc3 = -1
let fl3 = -1
meas ac fc3 when tdb3=0 fall=1
meas ac fl3 when tdb3=0 fall=last
if (fc3 > 0) & (fl3 > 0)
  meas ac ph3 find tph3 at=fc3
  meas ac phl3 find tph3 at=fl3
  let pm3 = 180 - abs(ph3)
  if 180 - abs(phl3) < pm3
    let pm3 = 180 - abs(phl3)
    let fc3 = fl3
  end
  echo "info: case 3: unity crossing $&fc3 Hz, phase margin $&pm3 deg"
  if pm3 < pmd
    let pmd = pm3
  end
else
  echo "error: case 3: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
end
* case 4
let ti4 = -i(vi4)/(i(vi4) + 1)
let t4 = (ac1.tv4*ti4 - 1)/(ac1.tv4 + ti4 + 2)
let tdb4 = db(t4)
let tph4 = 180/pi*ph(t4)
let fc4 = -1
let fl4 = -1
meas ac fc4 when tdb4=0 fall=1
meas ac fl4 when tdb4=0 fall=last
if (fc4 > 0) & (fl4 > 0)
  meas ac ph4 find tph4 at=fc4
  meas ac phl4 find tph4 at=fl4
  let pm4 = 180 - abs(ph4)
  if 180 - abs(phl4) < pm4
    let pm4 = 180 - abs(phl4)
    let fc4 = fl4
  end
  echo "info: case 4: unity crossing $&fc4 Hz, phase margin $&pm4 deg"
  if pm4 < pmd
    let pmd = pm4
  end
else
  echo "error: case 4: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
end
* case 5
let ti5 = -i(vi5)/(i(vi5) + 1)
let t5 = (ac1.tv5*ti5 - 1)/(ac1.tv5 + ti5 + 2)
let tdb5 = db(t5)
let tph5 = 180/pi*ph(t5)
let fc5 = -1
let fl5 = -1
meas ac fc5 when tdb5=0 fall=1
meas ac fl5 when tdb5=0 fall=last
if (fc5 > 0) & (fl5 > 0)
  meas ac ph5 find tph5 at=fc5
  meas ac phl5 find tph5 at=fl5
  let pm5 = 180 - abs(ph5)
  if 180 - abs(phl5) < pm5
    let pm5 = 180 - abs(phl5)
    let fc5 = fl5
  end
  echo "info: case 5: unity crossing $&fc5 Hz, phase margin $&pm5 deg"
  if pm5 < pmc
    let pmc = pm5
  end
else
  echo "error: case 5: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
end
* case 6
let ti6 = -i(vi6)/(i(vi6) + 1)
let t6 = (ac1.tv6*ti6 - 1)/(ac1.tv6 + ti6 + 2)
let tdb6 = db(t6)
let tph6 = 180/pi*ph(t6)
let fc6 = -1
let fl6 = -1
meas ac fc6 when tdb6=0 fall=1
meas ac fl6 when tdb6=0 fall=last
if (fc6 > 0) & (fl6 > 0)
  meas ac ph6 find tph6 at=fc6
  meas ac phl6 find tph6 at=fl6
  let pm6 = 180 - abs(ph6)
  if 180 - abs(phl6) < pm6
    let pm6 = 180 - abs(phl6)
    let fc6 = fl6
  end
  echo "info: case 6: unity crossing $&fc6 Hz, phase margin $&pm6 deg"
  if pm6 < pmc
    let pmc = pm6
  end
else
  echo "error: case 6: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
end
* case 7
let ti7 = -i(vi7)/(i(vi7) + 1)
let t7 = (ac1.tv7*ti7 - 1)/(ac1.tv7 + ti7 + 2)
let tdb7 = db(t7)
let tph7 = 180/pi*ph(t7)
let fc7 = -1
let fl7 = -1
meas ac fc7 when tdb7=0 fall=1
meas ac fl7 when tdb7=0 fall=last
if (fc7 > 0) & (fl7 > 0)
  meas ac ph7 find tph7 at=fc7
  meas ac phl7 find tph7 at=fl7
  let pm7 = 180 - abs(ph7)
  if 180 - abs(phl7) < pm7
    let pm7 = 180 - abs(phl7)
    let fc7 = fl7
  end
  echo "info: case 7: unity crossing $&fc7 Hz, phase margin $&pm7 deg"
  if pm7 < pmc
    let pmc = pm7
  end
else
  echo "error: case 7: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
end
if nbad = 0
  echo "pm_deg = $&pmd"
  echo "cm_pm_deg = $&pmc"
else
  echo "error: $&nbad loops without a margin: no figure printed"
end
.endc
.end
