* stabpstat: phase margin of the potentiostat control loop (ctrl_amp, bench cell, re_buf behind
* RE's 10 kOhm) in its three WE-sense modes, and the loop's input noise referred to RE - WE.
*
* Loop broken at CE (ctrl_amp's output) with a Tian double-injection probe (series voltage source
* Vi, current source Ii into the driver side), the same measurement code as stab_check.sp.
* WE-sense modes: through the 46 kHz low-pass (R1N low, R10U high: the 10 uA range), through the
* 4.6 kHz low-pass (R1N low, R10U low: 100 nA) and INN straight onto the sense pair, with CF on
* INN (R1N high: 1 nA). WE is held by a
* stand-in for the integrator's input impedance, Zin = (CL + Cint)/(Cint*Gm) up to Gm/(2 pi CL)
* and the series Cint, CL above it (R15, R18): 10 uA, 0 (ideal), 2.8 kOhm || 32 pF and
* 5 kOhm || 18 pF; 100 nA, 0, 8.5 kOhm || 1 pF (x2) and 36 kOhm || 2.5 pF (x16); 1 nA, 0 and
* 110 kOhm || 4 pF (80 pF band-limit load). Each at E = -100, 0, +430 mV; the worst margin of
* the low-passed modes (10 uA and 100 nA), of the straight mode (1 nA) and of all is printed.
* Noise: .noise with the loop closed, WE ideal, the cell's resistors noiseless, VSET and VREFL
* through their 100 Ohm (counted): V(RE) - V(WE) at 10 Hz and 1 kHz, far under the crossover,
* so the output is the potentiostat's input noise referred to RE - WE.
* Bench-only: supply, VSET and VREFL sources through 100 Ohm, 2 uA into each IB, the bench cell
* (plain R and C), the probe, the Zin stand-in.
.param vrl=0.40 e=0 r1n=0 r10u=1 rzin=1 czin=1f
Vdd vdd 0 {vdd}
Vrl rl 0 {vrl}
Rrl rl vrefl 100
Vset vs 0 dc {vrl+e} ac 0
Rset vs vset 100
Ibc 0 ibc 2u
Ibr 0 ibr 2u
Vr1n r1n 0 {r1n*vdd}
Vr10u r10u 0 {r10u*vdd}
XCA vset reb we vrefl ce ibc vdd r1n r10u vdd 0 ctrl_amp
XRB re reb ibr vdd vdd 0 re_buf
* probe at the break point: driver side ce, load side cel
Vi ce cel dc 0 ac 0
Ii 0 ce dc 0 ac 0
* bench cell: CE -Rce- solution -Rs- interface -(Rct || Cdl)- WE; RE from the solution via 10 kOhm
Rce cel sol 1k noisy=0
Rs sol itf 1k noisy=0
Rct itf we 1Meg noisy=0
Cdl itf we 200p
Rre sol re 10k noisy=0
* the integrator's input impedance stand-in: WE held at VREFL through Zin
Vwe wes 0 {vrl}
Rzin wes we {rzin} noisy=0
Czin wes we {czin}
.control
set noaskquit
let pmworst = 1000
let pmlp = 1000
let pmdir = 1000
let nbad = 0
op
let ica = -i(vdd)*1e6
echo "supply current, ctrl_amp and re_buf with the IB inputs: $&ica uA"
foreach cs 1 2 3 4 5 6 7 8
  if $cs = 1
    set r1nv = 0
    set r10uv = 1
    set rz = 1
    set cz = 1e-15
  end
  if $cs = 2
    set r1nv = 0
    set r10uv = 1
    set rz = 2.8e3
    set cz = 32e-12
  end
  if $cs = 3
    set r1nv = 0
    set r10uv = 1
    set rz = 5e3
    set cz = 18e-12
  end
  if $cs = 4
    set r1nv = 0
    set r10uv = 0
    set rz = 1
    set cz = 1e-15
  end
  if $cs = 5
    set r1nv = 0
    set r10uv = 0
    set rz = 8.5e3
    set cz = 1e-12
  end
  if $cs = 6
    set r1nv = 0
    set r10uv = 0
    set rz = 36e3
    set cz = 2.5e-12
  end
  if $cs = 7
    set r1nv = 1
    set r10uv = 0
    set rz = 1
    set cz = 1e-15
  end
  if $cs = 8
    set r1nv = 1
    set r10uv = 0
    set rz = 110e3
    set cz = 4e-12
  end
  foreach ev -0.1 0 0.43
    alterparam r1n = $r1nv
    alterparam r10u = $r10uv
    alterparam rzin = $rz
    alterparam czin = $cz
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
    echo "case R1N $r1nv R10U $r10uv Zin $rz || $cz E $ev: crossings $&nx, margin $&pmw deg at $&fcw Hz, T(1 mHz) $&a0db dB"
    if nx = 0
      let nbad = nbad + 1
    end
    if pmw < pmworst
      let pmworst = pmw
    end
    if $r1nv = 0
      if pmw < pmlp
        let pmlp = pmw
      end
    else
      if pmw < pmdir
        let pmdir = pmw
      end
    end
  end
end
if nbad > 0
  echo "stabpstat: a case has no unity crossing; no margin printed"
  quit 1
end
echo "pm_we_lp_deg = $&pmlp"
echo "pm_we_1n_deg = $&pmdir"
echo "pm_deg = $&pmworst"
* ---------------------------------------------------------------- input noise, RE - WE
alterparam rzin = 1
alterparam czin = 1e-15
alterparam e = 0
foreach r1nv 1 0
  alterparam r1n = $r1nv
  alterparam r10u = 0
  reset
  noise v(re, we) vset dec 10 1 100k
  setplot previous
  let f10 = frequency[10]
  let f1k = frequency[30]
  if abs(f10/10 - 1) > 1e-3 | abs(f1k/1000 - 1) > 1e-3
    echo "stabpstat: noise grid is not at 10 Hz and 1 kHz"
    quit 1
  end
  let en10 = onoise_spectrum[10]*1e9
  let en1k = onoise_spectrum[30]*1e9
  if $r1nv = 1
    echo "en_1n_10hz_nv = $&en10"
    echo "en_1n_1khz_nv = $&en1k"
  else
    echo "en_100n_10hz_nv = $&en10"
    echo "en_100n_1khz_nv = $&en1k"
  end
end
.endc
.end
