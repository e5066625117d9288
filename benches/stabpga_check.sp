stabpga_check: the double-injection margin code of stabpga.sp on loops of known answer
* Loop 1: a two-pole loop of known phase margin, ideal elements only (a bench of the
* measurement, not of the IP). Forward side b: input resistance Rf = 9 kOhm; stage 1: 1 mS into
* 1 MOhm || 159.155 pF (gain 1000, pole 1 kHz); stage 2: 1 mS into 1 kOhm || 159.155 pF (gain 1,
* pole 1 MHz); return side: an inverting unity source behind Rr = 1 kOhm into a. So the loop gain
* is L(s) = K / ((1 + s/w1)(1 + s/w2)), K = 1000 * 9k/(9k + 1k) = 900, and because Rf and Rr
* are finite, neither injection alone gives L: the combination is what is tested.
* The expected margin is computed in closed form below (not by the crossing search).
* Loop 2: the same loop with K = 0.5: no unity crossing; the code must find no margin.
* The probe and the margin code are the same text as in stabpga.sp.
vdd vdd 0 {vdd}
* ---- loop 1
vinj1 b1 a1 dc 0 ac 1
iinj1 0 a1 dc 0 ac 0
rf1 b1 0 9k
g11 0 n11 b1 0 1m
r11 n11 0 1meg
c11 n11 0 159.155p
g12 0 n12 n11 0 1m
r12 n12 0 1k
c12 n12 0 159.155p
e13 r1 0 n12 0 -1
rr1 r1 a1 1k
* ---- loop 2 (K = 0.5)
vinj2 b2 a2 dc 0 ac 1
iinj2 0 a2 dc 0 ac 0
rf2 b2 0 9k
g21 0 n21 b2 0 0.5555556u
r21 n21 0 1meg
c21 n21 0 159.155p
g22 0 n22 n21 0 1m
r22 n22 0 1k
c22 n22 0 159.155p
e23 r2 0 n22 0 -1
rr2 r2 a2 1k
.control
set noaskquit
ac dec 40 10 1g
let tv_1 = -v(a1)/v(b1)
let tv_2 = -v(a2)/v(b2)
setplot ac1
alter vinj1 acmag=0
alter iinj1 acmag=1
alter vinj2 acmag=0
alter iinj2 acmag=1
ac dec 40 10 1g
let ib_1 = -i(vinj1)
let ti_1 = (1 - ib_1)/ib_1
let t_1 = (ac1.tv_1*ti_1 - 1)/(ac1.tv_1 + ti_1 + 2)
let ib_2 = -i(vinj2)
let ti_2 = (1 - ib_2)/ib_2
let t_2 = (ac1.tv_2*ti_2 - 1)/(ac1.tv_2 + ti_2 + 2)
* ---- expected margin of loop 1, closed form: |L(fc)| = 1 solved as a quadratic in fc^2
let kk = 900
let f1 = 1/(2*pi*1e6*159.155e-12)
let f2 = 1/(2*pi*1e3*159.155e-12)
let qa = 1/(f1*f1*f2*f2)
let qb = 1/(f1*f1) + 1/(f2*f2)
let qc = 1 - kk*kk
let fcx = sqrt((-qb + sqrt(qb*qb - 4*qa*qc))/(2*qa))
let pmx = 180 - (atan(fcx/f1) + atan(fcx/f2))*180/pi
echo "info: expected crossing $&fcx Hz, margin $&pmx deg"
* ---- margin code (as in stabpga.sp), loop 1
let nfail = 0
let pm1 = 1e30
let lg = t_1
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: loop 1: crossing $&fc Hz, margin $&pm deg"
    let pm1 = pm
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: loop 1: no unity crossing"
  let nfail = nfail + 1
end
* ---- margin code, loop 2: must find no crossing (its measures are named fc2 and ph2, the
* ones that the configuration lists as allowed to fail)
let pm2 = 1e30
let lg = t_2
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc2 = -1
meas ac fc2 when lgdb=0 fall=1
if fc2 > 0
  let ph2 = -1e30
  meas ac ph2 find lgph at=fc2
  let pm2 = 180 - abs(ph2)
end
if nfail > 0
  echo "ERROR: loop 1 gave no margin; no figure printed"
  quit 1
end
if pm2 < 1e29
  echo "ERROR: loop 2 has no unity crossing but a margin was found; no figure printed"
  quit 1
end
let pm_err = pm1 - pmx
echo "pm_err_deg = $&pm_err"
echo "nocross_rejected = 1"
.endc
.end
