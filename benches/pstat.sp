pstat: RE-to-WE potential error against the set potential, E = -100, 0, +430 mV, Iw = 0, +-10 uA
* The whole analog macro as transistors with the Randles cell, in its parked (reset) state,
* where the sequencer holds bank A online with its reset switches closed so that WE sits on
* VREFR: the levels are bench sources at that state (the logic does not move in a DC run).
* The control amplifier's differential-difference input senses WE by a gate and servoes
* V(RE_BUF) - V(WE) to VSET - VREFL, so its error does not depend on what holds WE (the
* integrator's virtual ground in operation, the reset switches here); what this run leaves
* out is the switching ripple on WE, which the control loop (crossover near 47 kHz) does not
* follow. Each operating point prints err_k = V(RE) - V(WE) - E; the figure is the worst of
* the nine, signed, per mismatch sample (tools/readout_meas.py pstat).
.param ecell = 0
* KLU: the whole macro at nine operating points a sample, 30 samples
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
alter VVSET dc = {0.40 + -0.1}
alter IW dc = 0
op
let err = v(RE) - v(WE) - (-0.1)
echo "err_1 = $&err"
echo "e_1 = -0.1"
echo "iw_1 = 0"
alter VVSET dc = {0.40 + -0.1}
alter IW dc = 1e-05
op
let err = v(RE) - v(WE) - (-0.1)
echo "err_2 = $&err"
echo "e_2 = -0.1"
echo "iw_2 = 1e-05"
alter VVSET dc = {0.40 + -0.1}
alter IW dc = -1e-05
op
let err = v(RE) - v(WE) - (-0.1)
echo "err_3 = $&err"
echo "e_3 = -0.1"
echo "iw_3 = -1e-05"
alter VVSET dc = {0.40 + 0}
alter IW dc = 0
op
let err = v(RE) - v(WE) - (0)
echo "err_4 = $&err"
echo "e_4 = 0"
echo "iw_4 = 0"
alter VVSET dc = {0.40 + 0}
alter IW dc = 1e-05
op
let err = v(RE) - v(WE) - (0)
echo "err_5 = $&err"
echo "e_5 = 0"
echo "iw_5 = 1e-05"
alter VVSET dc = {0.40 + 0}
alter IW dc = -1e-05
op
let err = v(RE) - v(WE) - (0)
echo "err_6 = $&err"
echo "e_6 = 0"
echo "iw_6 = -1e-05"
alter VVSET dc = {0.40 + 0.43}
alter IW dc = 0
op
let err = v(RE) - v(WE) - (0.43)
echo "err_7 = $&err"
echo "e_7 = 0.43"
echo "iw_7 = 0"
alter VVSET dc = {0.40 + 0.43}
alter IW dc = 1e-05
op
let err = v(RE) - v(WE) - (0.43)
echo "err_8 = $&err"
echo "e_8 = 0.43"
echo "iw_8 = 1e-05"
alter VVSET dc = {0.40 + 0.43}
alter IW dc = -1e-05
op
let err = v(RE) - v(WE) - (0.43)
echo "err_9 = $&err"
echo "e_9 = 0.43"
echo "iw_9 = -1e-05"
echo "n_err = 9"
.endc
.end
