ovrcomp: the over-range comparator (cells/ovr_comp.spice) alone: thresholds, delay, kick, current
* OUTP and OUTN are driven from PWL sources through 2 kOhm (about the integrator's closed-loop
* output impedance) with the 100 fF wire load on each pin; VREFH 0.90 V and VREFL 0.40 V
* through 100 ohm; CLK from a 50 ohm source with 2 ns edges (benches/inc/ovrcomp_clk.inc,
* tools/gen_clk.py): 800 kHz from 2 us (edges e_k = 2 us + k * 1.25 us, k = 0..205), 100 kHz
* from 260 us (f_k = 260 us + k * 10 us, k = 0..6), stopped low from 330 us, then held high
* from 340 us.
* Thresholds (800 kHz). OUTN mirrors OUTP about 0.65 V. OUTP ramps 0.85 -> 1.05 V from e_0
* to e_100 (2 mV a period at the strobes), returns to 0.65 V (e_101 clears OVR), then ramps
* 0.45 -> 0.25 V from e_102 to e_202. The threshold is OUTP (and OUTP - OUTN) half a period
* before OVR rises: midway between the last strobe in range and the first one over (+-1 mV on
* OUTP). A threshold not inside its ramp fails the run.
* Delay and kick (100 kHz). Inputs change while CLK is low (2.5 us before each edge, 10 ns
* ramps), OUTP / OUTN: f0 0.90 / 0.40 (full scale), f1 1.00 / 0.30 (50 mV beyond the
* window), f2 0.90 / 0.40, f3 0.40 / 0.90, f4 0.30 / 1.00, f5 0.40 / 0.90, f6 0.65 / 0.65.
* Delay: CLK crossing VDD/10 (the start of its edge: the clock buffer's first inverter can
* switch below VDD/2, and at ff_hot OVR crossed VDD/2 before CLK did) to OVR crossing VDD/2,
* rising at f1 and f4, falling at f2 and f5; the worst printed. Kick: the charge into each pin through its 2 kOhm from 5 ns before to
* 45 ns after each strobe f0..f6 (the pin's RC is about 0.3 ns), less the charge in a window of
* the same length 100 ns before the strobe (the inputs' own slow settling after their step
* 2.5 us earlier is no kick); common (Qp + Qn) / 2 and differential Qp - Qn, the largest
* magnitude over the seven strobes, fC.
* Static current: supply current with CLK stopped low (332 to 339 us) and held high (350 to
* 358 us), the larger, uA; the mean supply current at 800 kHz over e_10..e_90 is printed too.
.include benches/inc/ovrcomp_clk.inc
VDD VDD 0 {vdd}
RCK CK_s CLK 50
VVH vh_s 0 0.90
RVH vh_s VREFH 100
VVL vl_s 0 0.40
RVL vl_s VREFL 100
VSP sp 0 PWL(0 0.85 2u 0.85 127u 1.05 127.9u 1.05 127.91u 0.65 128.6u 0.65 128.61u 0.45
+ 129.5u 0.45 254.5u 0.25 259u 0.25 259.01u 0.90 267.5u 0.90 267.51u 1.00 277.5u 1.00
+ 277.51u 0.90 287.5u 0.90 287.51u 0.40 297.5u 0.40 297.51u 0.30 307.5u 0.30 307.51u 0.40
+ 317.5u 0.40 317.51u 0.65)
VSN sn 0 PWL(0 0.45 2u 0.45 127u 0.25 127.9u 0.25 127.91u 0.65 128.6u 0.65 128.61u 0.85
+ 129.5u 0.85 254.5u 1.05 259u 1.05 259.01u 0.40 267.5u 0.40 267.51u 0.30 277.5u 0.30
+ 277.51u 0.40 287.5u 0.40 287.51u 0.90 297.5u 0.90 297.51u 1.00 307.5u 1.00 307.51u 0.90
+ 317.5u 0.90 317.51u 0.65)
RSP sp OUTP 2k
RSN sn OUTN 2k
CWP OUTP 0 100f
CWN OUTN 0 100f
XDUT OUTP OUTN VREFH VREFL CLK OVR VDD 0 ovr_comp
* the sequencer's input bridge and a wire
COVR OVR 0 20f
.save v(CLK) v(OVR) v(OUTP) v(OUTN) v(sp) v(sn) i(VDD)
.control
tran 1n 358u 0 50n
rusage all
let vsup = vecmax(v(CLK))
let h = vsup/2
let h10 = vsup/10
let bad = 0
let vd = v(OUTP) - v(OUTN)
let ip = (v(sp) - v(OUTP))/2k
let in = (v(sn) - v(OUTN))/2k
let isup = -i(VDD)
* ---- thresholds
let tu = 0
let tl = 0
meas tran tu when v(OVR)=$&h rise=1 td=5u
meas tran tl when v(OVR)=$&h rise=1 td=130u
if (tu < 5u | tu > 127.5u)
  echo "ovrcomp: the upper threshold is not inside its ramp"
  let bad = bad + 1
end
if (tl < 130u | tl > 255u)
  echo "ovrcomp: the lower threshold is not inside its ramp"
  let bad = bad + 1
end
let tu0 = tu - 0.625u
let tl0 = tl - 0.625u
meas tran thu find v(OUTP) at=$&tu0
meas tran thud find vd at=$&tu0
meas tran thl find v(OUTP) at=$&tl0
meas tran thld find vd at=$&tl0
* ---- delays at 100 kHz
let dr1 = -1
let df2 = -1
let dr4 = -1
let df5 = -1
meas tran dr1 trig v(CLK) val=$&h10 rise=1 td=269u targ v(OVR) val=$&h rise=1 td=269u
meas tran df2 trig v(CLK) val=$&h10 rise=1 td=279u targ v(OVR) val=$&h fall=1 td=279u
meas tran dr4 trig v(CLK) val=$&h10 rise=1 td=299u targ v(OVR) val=$&h rise=1 td=299u
meas tran df5 trig v(CLK) val=$&h10 rise=1 td=309u targ v(OVR) val=$&h fall=1 td=309u
if (dr1 <= 0 | df2 <= 0 | dr4 <= 0 | df5 <= 0 | dr1 > 5u | df2 > 5u | dr4 > 5u | df5 > 5u)
  echo "ovrcomp: a decision was not found after its strobe"
  let bad = bad + 1
end
* OVR stays low through the in-range strobes f3 and f6 (read 1 us after them), high after f1, f4
meas tran o1 find v(OVR) at=271u
meas tran o3 find v(OVR) at=291u
meas tran o4 find v(OVR) at=301u
meas tran o6 find v(OVR) at=321u
if (o1 < h | o4 < h | o3 > h | o6 > h)
  echo "ovrcomp: OVR is wrong after a strobe"
  let bad = bad + 1
end
let dmax = max(max(dr1, df2), max(dr4, df5))
* ---- kick per strobe
meas tran qp0 integ ip from=259.995u to=260.045u
meas tran qn0 integ in from=259.995u to=260.045u
meas tran bp0 integ ip from=259.895u to=259.945u
meas tran bn0 integ in from=259.895u to=259.945u
meas tran qp1 integ ip from=269.995u to=270.045u
meas tran qn1 integ in from=269.995u to=270.045u
meas tran bp1 integ ip from=269.895u to=269.945u
meas tran bn1 integ in from=269.895u to=269.945u
meas tran qp2 integ ip from=279.995u to=280.045u
meas tran qn2 integ in from=279.995u to=280.045u
meas tran bp2 integ ip from=279.895u to=279.945u
meas tran bn2 integ in from=279.895u to=279.945u
meas tran qp3 integ ip from=289.995u to=290.045u
meas tran qn3 integ in from=289.995u to=290.045u
meas tran bp3 integ ip from=289.895u to=289.945u
meas tran bn3 integ in from=289.895u to=289.945u
meas tran qp4 integ ip from=299.995u to=300.045u
meas tran qn4 integ in from=299.995u to=300.045u
meas tran bp4 integ ip from=299.895u to=299.945u
meas tran bn4 integ in from=299.895u to=299.945u
meas tran qp5 integ ip from=309.995u to=310.045u
meas tran qn5 integ in from=309.995u to=310.045u
meas tran bp5 integ ip from=309.895u to=309.945u
meas tran bn5 integ in from=309.895u to=309.945u
meas tran qp6 integ ip from=319.995u to=320.045u
meas tran qn6 integ in from=319.995u to=320.045u
meas tran bp6 integ ip from=319.895u to=319.945u
meas tran bn6 integ in from=319.895u to=319.945u
* the return at CLK's fall (reset), for the record: f6's
meas tran qpr6 integ ip from=324.995u to=325.045u
meas tran qnr6 integ in from=324.995u to=325.045u
meas tran bpr6 integ ip from=324.895u to=324.945u
meas tran bnr6 integ in from=324.895u to=324.945u
let qc = vector(7)
let qd = vector(7)
let qc[0] = (qp0 - bp0 + qn0 - bn0)/2
let qd[0] = qp0 - bp0 - qn0 + bn0
let qc[1] = (qp1 - bp1 + qn1 - bn1)/2
let qd[1] = qp1 - bp1 - qn1 + bn1
let qc[2] = (qp2 - bp2 + qn2 - bn2)/2
let qd[2] = qp2 - bp2 - qn2 + bn2
let qc[3] = (qp3 - bp3 + qn3 - bn3)/2
let qd[3] = qp3 - bp3 - qn3 + bn3
let qc[4] = (qp4 - bp4 + qn4 - bn4)/2
let qd[4] = qp4 - bp4 - qn4 + bn4
let qc[5] = (qp5 - bp5 + qn5 - bn5)/2
let qd[5] = qp5 - bp5 - qn5 + bn5
let qc[6] = (qp6 - bp6 + qn6 - bn6)/2
let qd[6] = qp6 - bp6 - qn6 + bn6
let qcmax = 1e15*vecmax(abs(qc))
let qdmax = 1e15*vecmax(abs(qd))
let qd_fs = 1e15*qd[0]
let qd_mid = 1e15*qd[6]
let qc_mid = 1e15*qc[6]
let qret = 1e15*(qpr6 - bpr6 + qnr6 - bnr6)/2
* ---- supply current
meas tran ilo avg isup from=332u to=339u
meas tran ihi avg isup from=350u to=358u
meas tran iclk avg isup from=14.5u to=114.5u
let istat = 1e6*max(abs(ilo), abs(ihi))
let iclku = 1e6*iclk
if (bad = 0)
  let dns = 1e9*dmax
  let dr1n = 1e9*dr1
  let df2n = 1e9*df2
  let dr4n = 1e9*dr4
  let df5n = 1e9*df5
  echo "thr_hi_v = $&thu"
  echo "thr_lo_v = $&thl"
  echo "thr_hi_diff_v = $&thud"
  echo "thr_lo_diff_v = $&thld"
  echo "delay_ns = $&dns"
  echo "delay_rise_hi_ns = $&dr1n"
  echo "delay_fall_hi_ns = $&df2n"
  echo "delay_rise_lo_ns = $&dr4n"
  echo "delay_fall_lo_ns = $&df5n"
  echo "kick_cm_fc = $&qcmax"
  echo "kick_diff_fc = $&qdmax"
  echo "kick_diff_fs_fc = $&qd_fs"
  echo "kick_diff_mid_fc = $&qd_mid"
  echo "kick_cm_mid_fc = $&qc_mid"
  echo "kick_cm_return_fc = $&qret"
  echo "static_ua = $&istat"
  echo "clocked_800k_ua = $&iclku"
else
  echo "ovrcomp: $&bad checks failed"
end
.endc
.end
