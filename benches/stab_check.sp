* stab_check: the phase-margin measurement (Tian double injection, as used in stabpstat and
* stabrebuf) on loops of known phase margin, and on a loop with no unity crossing.
*
* Known loop (bench-only ideal elements, this deck checks the measurement, not a circuit):
* an inverting gain A0 with two RC poles f1, f2, driving the break point through Rout = 1 kOhm
* into Rl = 1 kOhm, fed back directly. Loop gain T = (A0/2) / ((1+jf/f1)(1+jf/f2)); its exact
* margin is computed below and compared with the measured one. Case A: A0 = 1000, f1 = 100 Hz,
* f2 = 40 kHz (PM near 51 deg); case B: f2 = 200 kHz (near 76 deg). Case C: A0 = 0.5 (|T| < 1
* everywhere): the measurement must find no crossing and print no margin.
* Case D (the follower formula used in stabrebuf.sp): a unity follower around A(s) = A0 /
* ((1+jf/f1)(1+jf/f2)), A0 = 1000, f1 = 100 Hz, f2 = 100 kHz; T = H/(1-H) from H = V(out)/V(in).
* Prints pm_err_deg (worst of A, B and D, signed: measured - exact), nocross_rejected = 1.
.param a0=1000 f1=100 f2=40k
E1 n1 0 0 fb {a0}
R1 n1 n2 1k
C1 n2 0 {1/(6.283185307*1k*f1)}
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 {1/(6.283185307*1k*f2)}
E3 n5 0 n4 0 1
Rout n5 x 1k
* probe: series voltage source x -> y (driver side x), current injection into x
Vi x y dc 0 ac 0
Ii 0 x dc 0 ac 0
Rl y 0 1k
Rfb y fb 1
* case D: follower (input source DC 0, AC 0 until case D)
Vfi fi 0 dc 0 ac 0
E4 m1 0 fi fo 1000
R4 m1 m2 1k
C4 m2 0 {1/(6.283185307*1k*100)}
E5 m3 0 m2 0 1
R5 m3 m4 1k
C5 m4 0 {1/(6.283185307*1k*100k)}
E6 fo 0 m4 0 1
.control
set noaskquit
let errw = 0
let ncase = 0
let f1v = 100
let rej = 0
foreach f2v 40e3 200e3 40e3
  let ncase = ncase + 1
  let f2n = $f2v
  if ncase = 3
    alterparam a0 = 0.5
    let a0v = 0.5
  else
    alterparam a0 = 1000
    let a0v = 1000
  end
  alterparam f2 = $f2v
  reset
  * ---- Tian double injection: run 1 voltage, run 2 current ----
  alter @vi[acmag] = 1
  alter @ii[acmag] = 0
  ac dec 50 1m 1g
  set p1 = $curplot
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 50 1m 1g
  let vx1 = {$p1}.v(x)
  let iv1 = {$p1}.i(vi)
  let vx2 = v(x)
  let iv2 = i(vi)
  let tl = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
  * ---- margin: every unity crossing of |T|, worst margin; none found -> no figure ----
  let tm = mag(tl)
  let tp = cph(tl)*180/pi
  let np = length(tm)
  let k = 0
  let nx = 0
  let pmw = 1000
  while k < np - 1
    if (tm[k] - 1)*(tm[k+1] - 1) <= 0
      let fr = (0 - log(tm[k]))/(log(tm[k+1]) - log(tm[k]))
      let phx = tp[k] + fr*(tp[k+1] - tp[k])
      let pmx = 180 + phx
      let pmx = pmx - 360*floor((pmx + 180)/360)
      if pmx < pmw
        let pmw = pmx
      end
      let nx = nx + 1
    end
    let k = k + 1
  end
  * ---- exact margin of the known loop ----
  let g = a0v/2
  let aq = 1/(f1v*f1v*f2n*f2n)
  let bq = 1/(f1v*f1v) + 1/(f2n*f2n)
  let cq = 1 - g*g
  let xc = (-bq + sqrt(bq*bq - 4*aq*cq))/(2*aq)
  let fc = sqrt(xc)
  let pmexact = 180 - (atan(fc/f1v) + atan(fc/f2n))*180/pi
  if ncase < 3
    if nx = 0
      echo "stab_check: no crossing found on a loop that has one"
      quit 1
    end
    let e = pmw - pmexact
    echo "case $&ncase: measured $&pmw exact $&pmexact"
    if abs(e) > abs(errw)
      let errw = e
    end
  else
    if nx = 0
      let rej = 1
    else
      let rej = 0
    end
  end
end
* ---- case D: follower, T = H/(1-H) ----
alterparam a0 = 1000
alterparam f2 = 40e3
reset
alter @vi[acmag] = 0
alter @ii[acmag] = 0
alter @vfi[acmag] = 1
ac dec 50 1m 1g
let hcl = v(fo)/v(fi)
let tl = hcl/(1 - hcl)
let tm = mag(tl)
let tp = cph(tl)*180/pi
let np = length(tm)
let k = 0
let nx = 0
let pmw = 1000
while k < np - 1
  if (tm[k] - 1)*(tm[k+1] - 1) <= 0
    let fr = (0 - log(tm[k]))/(log(tm[k+1]) - log(tm[k]))
    let phx = tp[k] + fr*(tp[k+1] - tp[k])
    let pmx = 180 + phx
    let pmx = pmx - 360*floor((pmx + 180)/360)
    if pmx < pmw
      let pmw = pmx
    end
    let nx = nx + 1
  end
  let k = k + 1
end
let g = 1000
let f2n = 100e3
let aq = 1/(f1v*f1v*f2n*f2n)
let bq = 1/(f1v*f1v) + 1/(f2n*f2n)
let cq = 1 - g*g
let xc = (-bq + sqrt(bq*bq - 4*aq*cq))/(2*aq)
let fc = sqrt(xc)
let pmexact = 180 - (atan(fc/f1v) + atan(fc/f2n))*180/pi
if nx = 0
  echo "stab_check: follower case found no crossing"
  quit 1
end
let e = pmw - pmexact
echo "case D: measured $&pmw exact $&pmexact"
if abs(e) > abs(errw)
  let errw = e
end
echo "pm_err_deg = $&errw"
echo "nocross_rejected = $&rej"
.endc
.end
