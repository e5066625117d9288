* stabrebuf: phase margin of re_buf in its own unity loop, with its real load (the DDA's REB
* gate: a ctrl_amp instance, biased and closed as in use) and its source impedance (RE through
* 10 kOhm from the bench cell's solution node).
*
* re_buf's feedback (OUT to its inverting gate) is inside the cell: the port list gives no wire to
* break. The follower's loop gain is therefore taken from its closed-loop response at its own
* input gate: with V(OUT) = A (V(RE) - V(OUT)), H = V(OUT)/V(RE) and T = A = H/(1 - H), exact
* for a follower whose inverting input is its output node. stab_check.sp checks this formula
* (case D) next to the Tian probe. The AC stimulus is a bench source at the solution node.
* Cases: E = -100, 0, +430 mV (the buffer's input level), worst margin printed.
.param vrl=0.40 e=0
Vdd vdd 0 {vdd}
Vrl rl 0 {vrl}
Rrl rl vrefl 100
Vset vs 0 {vrl+e}
Rset vs vset 100
Ibc 0 ibc 2u
Ibr 0 ibr 2u
XCA vset reb we vrefl ce ibc vdd 0 vdd vdd 0 ctrl_amp
XRB re reb ibr vdd vdd 0 re_buf
* the cell's solution node is driven here (AC stimulus) at the level the loop would hold: VSET
Vsol sol 0 dc {vrl+e} ac 1
Rre sol re 10k
* CE loaded by the bench cell towards WE (keeps the DDA's operating point as in use)
Rce ce itf 2k
Rct itf we 1Meg
Cdl itf we 200p
Vwe we 0 {vrl}
.control
set noaskquit
let pmworst = 1000
let nbad = 0
foreach ev -0.1 0 0.43
  alterparam e = $ev
  reset
  ac dec 40 1 1g
  let hcl = v(reb)/v(re)
  let tl = hcl/(1 - hcl)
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
  echo "case E $ev: crossings $&nx, margin $&pmw deg at $&fcw Hz, T(1 Hz) $&a0db dB"
  if nx = 0
    let nbad = nbad + 1
  end
  if pmw < pmworst
    let pmworst = pmw
  end
end
if nbad > 0
  echo "stabrebuf: a case has no unity crossing; no margin printed"
  quit 1
end
echo "pm_deg = $&pmworst"
.endc
.end
