* stabpstat: phase margin of the potentiostat control loop (ctrl_amp, bench cell, re_buf behind
* RE's 10 kOhm, the DDA's WE path), worst over R1N low/high and E = -100, 0, +430 mV.
*
* Loop broken at CE (ctrl_amp's output) with a Tian double-injection probe (series voltage source
* Vi, current source Ii into the driver side), the same measurement code as stab_check.sp.
* Bench-only: supply, VSET and VREFL sources through 100 Ohm, 2 uA into each IB, the bench cell
* (plain R and C, it stands for the electrochemical cell), the probe, and the integrator's
* virtual-ground stand-in (a source at VREFL on WE, the int_core is not built yet).
.param vrl=0.40 e=0 r1n=0
Vdd vdd 0 {vdd}
Vrl rl 0 {vrl}
Rrl rl vrefl 100
Vset vs 0 {vrl+e}
Rset vs vset 100
Ibc 0 ibc 2u
Ibr 0 ibr 2u
Vr1n r1n 0 {r1n*vdd}
XCA vset reb we vrefl ce ibc vdd r1n vdd 0 ctrl_amp
XRB re reb ibr vdd vdd 0 re_buf
* probe at the break point: driver side ce, load side cel
Vi ce cel dc 0 ac 0
Ii 0 ce dc 0 ac 0
* bench cell: CE -Rce- solution -Rs- interface -(Rct || Cdl)- WE; RE from the solution via 10 kOhm
Rce cel sol 1k
Rs sol itf 1k
Rct itf we 1Meg
Cdl itf we 200p
Rre sol re 10k
* integrator's virtual-ground stand-in: WE held at VREFL by a bench source
Vwe we 0 {vrl}
.control
set noaskquit
let pmworst = 1000
let nbad = 0
foreach r1nv 0 1
  foreach ev -0.1 0 0.43
    alterparam r1n = $r1nv
    alterparam e = $ev
    reset
    alter @vi[acmag] = 1
    alter @ii[acmag] = 0
    ac dec 40 1m 1g
    set p1 = $curplot
    alter @vi[acmag] = 0
    alter @ii[acmag] = 1
    ac dec 40 1m 1g
    let vx1 = {$p1}.v(ce)
    let iv1 = {$p1}.i(vi)
    let vx2 = v(ce)
    let iv2 = i(vi)
    let tl = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
    let tm = mag(tl)
    let tp = cph(tl)*180/pi
    let np = length(tm)
    let k = 0
    let nx = 0
    let pmw = 1000
    let fcw = 0
    while k < np - 1
      if (tm[k] - 1)*(tm[k+1] - 1) <= 0
        let fr = (0 - log(tm[k]))/(log(tm[k+1]) - log(tm[k]))
        let phx = tp[k] + fr*(tp[k+1] - tp[k])
        let pmx = 180 + phx
        let pmx = pmx - 360*floor((pmx + 180)/360)
        if pmx < pmw
          let pmw = pmx
          let fcw = frequency[k]
        end
        let nx = nx + 1
      end
      let k = k + 1
    end
    let a0db = db(tm[0])
    echo "case R1N $r1nv E $ev: crossings $&nx, margin $&pmw deg at $&fcw Hz, T(1 mHz) $&a0db dB"
    if nx = 0
      let nbad = nbad + 1
    end
    if pmw < pmworst
      let pmworst = pmw
    end
  end
end
if nbad > 0
  echo "stabpstat: a case has no unity crossing; no margin printed"
  quit 1
end
echo "pm_deg = $&pmworst"
.endc
.end
