power: supply power at 1.8 V, typical, on the 10 uA range at full scale
* One macro (transistors, the sequencer in d_cosim) with the Randles cell; 800 kHz, RANGE 0,
* Iw = +10 uA (the control amplifier sources it from VDD through CE). The figure is the mean
* of VDD's current over three whole periods after the third rising edge, times the supply,
* from a transient; the bench sources VREFL, VREFH, VSET and IBIAS are not counted.
* The cell currents start at zero and ramp up between 1 and 2 us, once the reset holds WE
* (at the operating point no bank is online and WE is not held).
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
.options klu
.param ecell = 0
.param nullg = 0
.include benches/inc/macro.inc
.include benches/inc/cell.inc
.include benches/inc/levels.inc
VDD VDD 0 {vdd}
VCK ck_s 0 PULSE(0 {vdd} 18u 2n 2n 623n 1250n)
RCK ck_s CLK 50
* RST_N: the system's reset pulses high at 12 ns and falls at 22 ns (the asynchronous reset
* takes effect on that edge) and is held, with the clock stopped, until 17.5 us: the parked
* macro holds WE with its integrator as a follower while the control loop and the cell settle
* from the operating point (the co-simulated logic has no state before its first event).
VRST RST_N 0 PWL(0 0 10n 0 12n {vdd} 20n {vdd} 22n 0 17.5u 0 17.502u {vdd})
VR1 RANGE1 0 0
VR0 RANGE0 0 0
VG1 GAIN1 0 0
VG0 GAIN0 0 0
VTS TEST 0 0
VIJ INJ 0 0
XCELL CE RE WE IF randles
IW WE IF PWL(0 0 1u 0 2u 10u)
XDUT WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK RST_N RANGE1 RANGE0 GAIN1 GAIN0 TEST INJ
+ DVALID OVRF VDD 0 fathomreadout
.save v(VDD) i(VDD)
.control
tran 2n 25.6u 0 50n
meas tran iavg avg i(VDD) from=21.75u to=25.5u
meas tran vavg avg v(VDD) from=21.75u to=25.5u
if (iavg < 0)
  let p = -iavg*vavg*1e3
  echo "power_mw = $&p"
else
  echo "power: no supply current was measured"
end
.endc
.end
