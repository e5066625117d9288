stabint_check: the loop-gain and phase-margin code of stabint.sp on loops of known margin
* Same probe (Vi series, Ii shunt), same combination and the same margin code as stabint.sp.
* Loops: forward node b -> VCCS -1 mS into 1 MOhm || 159.15 pF (pole 1 kHz) -> buffer -> 1 kOhm and C2
* (pole p2) -> VCCS g3 into the return node a (Ro 10 kOhm) -> probe -> b (load 10 kOhm): both sides
* finite, so Tv and Ti both count. T = T0 / ((1 + jf/1k)(1 + jf/p2)), T0 = 1000 * g3 * 5 kOhm.
*   1  p2 = 3 MHz, T0 = 1000: PM 72.436 deg (fc 953 kHz, by bisection of |T| = 1 outside ngspice)
*   2  p2 = 1 MHz, T0 = 1000: PM 51.900 deg (fc 786 kHz)
*   3  as 1 again (the worst sits between two better loops: catches a first- or last-pick)
*   4  T0 = 0.5: |T| < 1 everywhere: no margin may be printed
* Prints pm_err_deg (largest |measured - known| of 1 to 3), worst_err_deg (|worst picked - 51.900|)
* and nocross_ok = 1 when loop 4 gave no margin; any failure leaves its figure unprinted.
.param vm=1 im=0
G1_1 n1_1 0 b1 0 1m
R1_1 n1_1 0 1meg
C1_1 n1_1 0 159.1549p
E2_1 n2_1 0 n1_1 0 1
R2_1 n2_1 n3_1 1k
C2_1 n3_1 0 5.305165e-11
G3_1 0 a1 n3_1 0 0.0002
Ro1 a1 0 10k
Rl1 b1 0 10k
Vi1 a1 b1 dc 0 ac {vm}
Ii1 0 b1 dc 0 ac {im}
G1_2 n1_2 0 b2 0 1m
R1_2 n1_2 0 1meg
C1_2 n1_2 0 159.1549p
E2_2 n2_2 0 n1_2 0 1
R2_2 n2_2 n3_2 1k
C2_2 n3_2 0 1.591549e-10
G3_2 0 a2 n3_2 0 0.0002
Ro2 a2 0 10k
Rl2 b2 0 10k
Vi2 a2 b2 dc 0 ac {vm}
Ii2 0 b2 dc 0 ac {im}
G1_3 n1_3 0 b3 0 1m
R1_3 n1_3 0 1meg
C1_3 n1_3 0 159.1549p
E2_3 n2_3 0 n1_3 0 1
R2_3 n2_3 n3_3 1k
C2_3 n3_3 0 5.305165e-11
G3_3 0 a3 n3_3 0 0.0002
Ro3 a3 0 10k
Rl3 b3 0 10k
Vi3 a3 b3 dc 0 ac {vm}
Ii3 0 b3 dc 0 ac {im}
G1_4 n1_4 0 b4 0 1m
R1_4 n1_4 0 1meg
C1_4 n1_4 0 159.1549p
E2_4 n2_4 0 n1_4 0 1
R2_4 n2_4 n3_4 1k
C2_4 n3_4 0 5.305165e-11
G3_4 0 a4 n3_4 0 1e-07
Ro4 a4 0 10k
Rl4 b4 0 10k
Vi4 a4 b4 dc 0 ac {vm}
Ii4 0 b4 dc 0 ac {im}
.control
ac dec 20 1 1e9
let tv1 = -v(a1)/v(b1)
let tv2 = -v(a2)/v(b2)
let tv3 = -v(a3)/v(b3)
let tv4 = -v(a4)/v(b4)
alterparam vm=0
alterparam im=1
reset
ac dec 20 1 1e9
let pmd = 1000
let nbad = 0
let perr = 0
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
  end
  echo "info: loop 1: unity crossing $&fc1 Hz, phase margin $&pm1 deg"
  if pm1 < pmd
    let pmd = pm1
  end
  let e = abs(pm1 - 72.436)
  if e > perr
    let perr = e
  end
else
  echo "info: loop 1: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
  let miss1 = 1
end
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
  end
  echo "info: loop 2: unity crossing $&fc2 Hz, phase margin $&pm2 deg"
  if pm2 < pmd
    let pmd = pm2
  end
  let e = abs(pm2 - 51.9)
  if e > perr
    let perr = e
  end
else
  echo "info: loop 2: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
  let miss2 = 1
end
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
  end
  echo "info: loop 3: unity crossing $&fc3 Hz, phase margin $&pm3 deg"
  if pm3 < pmd
    let pmd = pm3
  end
  let e = abs(pm3 - 72.436)
  if e > perr
    let perr = e
  end
else
  echo "info: loop 3: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
  let miss3 = 1
end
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
  end
  echo "info: loop 4: unity crossing $&fc4 Hz, phase margin $&pm4 deg"
  if pm4 < pmd
    let pmd = pm4
  end
else
  echo "info: loop 4: no unity crossing of |T|, no margin"
  let nbad = nbad + 1
  let miss4 = 1
end
if (nbad = 1) & (miss4 = 1)
  echo "nocross_ok = 1"
end
if nbad = 1
  let werr = abs(pmd - 51.900)
  echo "pm_err_deg = $&perr"
  echo "worst_err_deg = $&werr"
end
.endc
.end
