pstat: RE-to-WE potential error against the set potential, three ranges, Iw = 0 and +-full scale
* The whole analog macro as transistors with the Randles cell, in its parked (reset) state: the
* sequencer holds bank A online with its plates shorted, so the integrator is a follower and
* holds WE; the levels are bench sources at that state (the logic does not move in a DC run).
* Ranges (R18): 10 uA at x2 (WE sense on), 100 nA at x16 (WE sense on), 1 nA at x2 (R1N: WE
* sense off, the loop servoes V(RE_BUF) to V(VSET) alone). Each range is one DC sweep: on
* 10 uA Iw = -FS, 0, +FS at E = -100 and +430 mV (the CV range's ends); on the low ranges
* Iw = -FS, +FS (the error is linear in Iw there, zero lies between) at E = +165 mV (there E/Rct
* is over range in operation, and the parked follower carries it here). Each point prints err_k = V(RE) - V(WE) - E with its e_k
* and iw_k; the figure is the worst, signed, per mismatch sample (tools/readout_meas.py pstat).
* What a DC run shows, on every range: the offsets of ctrl_amp's pairs and of re_buf, the loop's
* finite gain, and WE's static offset from VREFL (the integrator's input offset, and Iw through
* the follower's 1/Gm and the park switches): on 10 uA and 100 nA the WE sense removes it, on
* 1 nA (sense off) it stays in the error, as it does in operation.
* What it can't show: WE's offset Iw*Zin inside a window of the switched integrator, Zin =
* (CL + Cint)/(Cint*Gm): about 28 mV at 10 uA (first circuit), 1.7 to 3.6 mV at 100 nA full
* scale at x16, about 0.1 mV at 1 nA. On 10 uA and 100 nA the sense, low-passed at 5 kHz,
* removes its window average as it removes the static offset here, but not the step at each
* make nor the ripple within a window, which the loop does not follow; on 1 nA the 0.1 mV adds
* to the error and is not in this run. Nor the loop's noise (stabpstat) or its settling.
.param ecell = 0
* KLU: the whole macro at 10 operating points a sample (each takes gmin stepping, about 7 s),
* 30 samples in a sign-off
.options klu
.param nullg = 0
.include cells/readout.spice
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
VCLK CLK 0 0
VONA ONA_L 0 {vdd}
VONB ONB_L 0 0
VPRK PARK_L 0 {vdd}
VINJ INJ_L 0 0
VR10 R10U_L 0 {vdd}
VR1N R1N_L 0 0
VG1 GB1_L 0 0
VG2 GB2_L 0 0
VG3 GB3_L 0 0
VTS TEST_L 0 0
XCELL CE RE WE IF randles
IW WE IF 0
XRO WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD 0 readout
.control
set noaskquit
let vsup = @vdd[dc]
let k = 0
* ---------------------------------------------------------------- 10 uA range, x2
alter VR10 dc = $&vsup
alter VR1N dc = 0
alter VG1 dc = 0
alter VG2 dc = 0
alter VG3 dc = 0
dc IW -1e-05 1e-05 1e-05 VVSET 0.30 0.83 0.53
if length(v(re)) <> 6
  echo "ERROR: pstat: the 10 uA range, x2 sweep gave $&length(v(re)) points, not 6"
  quit 1
end
let j = 0
while j < 6
  let k = k + 1
  let ev = v(vset_s)[j] - v(vnull_s)[j] - v(vrefl_s)[j]
  let iv = (j - 3*floor(j/3) - 1)*1e-05
  let err = v(re)[j] - v(we)[j] - ev
  echo "err_$&k = $&err"
  echo "e_$&k = $&ev"
  echo "iw_$&k = $&iv"
  let j = j + 1
end
* ---------------------------------------------------------------- 100 nA range, x16
alter VR10 dc = 0
alter VR1N dc = 0
alter VG1 dc = $&vsup
alter VG2 dc = $&vsup
alter VG3 dc = $&vsup
alter VVSET dc = 0.565
dc IW -1e-07 1e-07 2e-07
if length(v(re)) <> 2
  echo "ERROR: pstat: the 100 nA range, x16 sweep gave $&length(v(re)) points, not 2"
  quit 1
end
let j = 0
while j < 2
  let k = k + 1
  let ev = v(vset_s)[j] - v(vnull_s)[j] - v(vrefl_s)[j]
  let iv = (2*j - 1)*1e-07
  let err = v(re)[j] - v(we)[j] - ev
  echo "err_$&k = $&err"
  echo "e_$&k = $&ev"
  echo "iw_$&k = $&iv"
  let j = j + 1
end
* ---------------------------------------------------------------- 1 nA range, x2
alter VR10 dc = 0
alter VR1N dc = $&vsup
alter VG1 dc = 0
alter VG2 dc = 0
alter VG3 dc = 0
alter VVSET dc = 0.565
dc IW -1e-09 1e-09 2e-09
if length(v(re)) <> 2
  echo "ERROR: pstat: the 1 nA range, x2 sweep gave $&length(v(re)) points, not 2"
  quit 1
end
let j = 0
while j < 2
  let k = k + 1
  let ev = v(vset_s)[j] - v(vnull_s)[j] - v(vrefl_s)[j]
  let iv = (2*j - 1)*1e-09
  let err = v(re)[j] - v(we)[j] - ev
  echo "err_$&k = $&err"
  echo "e_$&k = $&ev"
  echo "iw_$&k = $&iv"
  let j = j + 1
end
echo "n_err = $&k"
.endc
.end
