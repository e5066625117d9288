pstat: RE-to-WE potential error against the set potential, three ranges, Iw = 0 and +-full scale
* The analog macro as transistors (readout_analog: every block but phasegen) with the Randles
* cell, in its parked (reset) state. The phase nets are sources at the park's levels, those
* that phasegen gives with CLK low and PARK_L high (read from the whole readout's operating
* point, tt): bank A online with its plates shorted (ONA, RSTA), so the integrator is a
* follower and holds WE; bank B in reset (RSTB); taps, preset and the integrator's CMFB phases
* off; the PGA auto-zeroing (AZ) and its CMB high; the injector's top on VREFR (IR) and bottom
* on VREFH (IBH); PEN high. The range levels follow the sweep.
* Ranges (R18): 10 uA at x2 (R10U high: WE sense through the 46 kHz low-pass); 100 nA at x2 and
* x16 (R10U low, R1N low: through the 4.6 kHz low-pass; R23's sense-off mode is not taken, see
* cells/ctrl_amp.spice); 1 nA at x2 (R1N high: INN straight onto the sense pair).
* Points: on 10 uA Iw = -FS, 0, +FS at E = -100 and +430 mV (the CV range's ends); on 100 nA
* Iw = -+100 nA at x2 and +-12.5 nA at x16 (each gain's full scale); on 1 nA Iw = -+1 nA; the
* low ranges at E = +165 mV (there E/Rct is over range in operation, and the parked follower
* carries it here). Each point prints err_k = V(RE) - V(WE) - E with its e_k and iw_k; the
* figure is the worst, signed, per mismatch sample (tools/readout_meas.py pstat).
* What a DC run shows, on every range: the offsets of ctrl_amp's pairs and of re_buf, the loop's
* finite gain, and WE's static offset from VREFL (the integrator's input offset, and Iw through
* the follower's 1/Gm and the park switches), which the WE sense removes on every range.
* What it can't show: WE's offset Iw*Zin inside a window of the switched integrator, Zin =
* (CL + Cint)/(Cint*Gm): about 28 mV at 10 uA (first circuit), under 1 mV at 100 nA full scale
* at x2, 1.7 to 3.6 mV at x16 full scale (12.5 nA), about 0.1 mV at 1 nA. The WE sense removes
* its window average as it removes the static offset here (on 10 uA and 100 nA through its
* low-pass, so not the step at each make nor the ripple within a window). Nor the loop's noise
* (stabpstat) or its settling.
*
* Cost (R27): the three ranges are one DC sweep of a path variable (VPATH, node path), one
* point a step; the path drives Iw, E and the range levels through B sources, and E enters
* VSET through the bench's null input (levels.inc's vnull_s; the null itself is off, nullg = 0).
* Under signoff's ngbehavior=hsa, ngspice's dc solves a whole operating point at every point
* (HSPICE's rule), so a sweep in small steps does not continue from the last point: 89 points
* in steps of 1/8 took 89 gmin-stepped operating points (signoff sim, tt). Without hsa the
* same sweep took 5 with itl2 = 500 (ngspice run outside signoff, sample 1; doc/failures.md).
* Each point is then its own operating point of readout_analog: 34.5 CPU-seconds a sample
* (12 points) against 78 for the whole readout's 10 points (signoff sim, tt, 2 and 5 samples of
* the tree with R23's sense-off mode); the errors of the points both decks share agreed within
* 0.042 mV.
* KLU: the macro at 12 operating points a sample, 30 samples in a sign-off
.options klu
.param ecell = 0
.param nullg = 0
.include cells/readout.spice
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
* the path: integers are the points, in order
*   10 uA   0 (-10 uA, E -100 mV)  1 (0)  2 (+10 uA)  3 (+10 uA, E +430 mV)  4 (0)  5 (-10 uA)
*   100 nA  6 (-100 nA, E +165 mV, x2)  7 (+100 nA)  8 (+12.5 nA, x16)  9 (-12.5 nA)
*   1 nA    10 (-1 nA, x2)  11 (+1 nA)
* The range levels move only between the ranges (5 to 6, 9 to 10) and GB1..GB3 from 7 to 8
* (the PGA's switches only: the taps are open in the park).
VPATH path 0 0
BIW WE iwm I = pwl(v(path), 0,-10u, 1,0, 2,10u, 3,10u, 4,0, 5,-10u, 6,-100n, 7,100n, 8,12.5n,
+ 9,-12.5n, 10,-1n, 11,1n)
VIWM iwm IF 0
BE nnull 0 V = pwl(v(path), 0,-0.1, 2,-0.1, 3,0.43, 5,0.43, 6,0.165, 11,0.165)
BR10 R10U 0 V = {vdd}*pwl(v(path), 5,1, 6,0)
BR1N R1N 0 V = {vdd}*pwl(v(path), 9,0, 10,1)
BGB1 GB1 0 V = {vdd}*pwl(v(path), 7,0, 8,1, 9,1, 10,0)
BGB2 GB2 0 V = {vdd}*pwl(v(path), 7,0, 8,1, 9,1, 10,0)
BGB3 GB3 0 V = {vdd}*pwl(v(path), 7,0, 8,1, 9,1, 10,0)
* the park's phase levels
VONA ONA 0 {vdd}
VONB ONB 0 0
VRSA RSTA 0 {vdd}
VRSB RSTB 0 {vdd}
VTPA TAPA 0 0
VTPB TAPB 0 0
VPRE PRE 0 0
VAZ AZ 0 {vdd}
VREF REF 0 0
VCMA CMA 0 0
VCMB CMB 0 {vdd}
VCAI CMAI 0 0
VCBI CMBI 0 0
VITN ITN 0 0
VIR IR 0 {vdd}
VIBH IBH 0 {vdd}
VIBL IBL 0 0
VTST TEST 0 0
VPEN PEN 0 {vdd}
XCELL CE RE WE IF randles
XRO WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN
+ ONA ONB RSTA RSTB TAPA TAPB PRE AZ REF CMA CMB CMAI CMBI ITN IR IBH IBL R10U R1N GB1 GB2 GB3
+ TEST PEN VDD 0 readout_analog
.control
set noaskquit
* one point a step: 12 points from 0 to 11
dc VPATH 0 11 1
if length(v(re)) <> 12
  echo "ERROR: pstat: the sweep gave $&length(v(re)) points, not 12"
  quit 1
end
let k = 0
let j = 0
while j < 12
  let t = v(path)[j]
  if abs(t - floor(t + 0.5)) < 1e-6
    let k = k + 1
    let ev = v(vset_s)[j] - v(vrefl_s)[j]
    let iv = i(viwm)[j]
    let err = v(re)[j] - v(we)[j] - ev
    echo "err_$&k = $&err"
    echo "e_$&k = $&ev"
    echo "iw_$&k = $&iv"
  end
  let j = j + 1
end
if k <> 12
  echo "ERROR: pstat: $&k points on the path, not 12"
  quit 1
end
echo "n_err = $&k"
.endc
.end
