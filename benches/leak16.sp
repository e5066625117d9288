leak16: working-electrode leakage, WE open, 1 nA range at x16, mismatch samples
* One macro (transistors, the sequencer in d_cosim); the Randles cell holds CE and RE but its
* working-electrode side is left unconnected, so nothing but the macro's own leakage and
* switch charge reaches WE. RANGE = 2, x16 (GAIN 3 from the start): every period the PGA's
* tapped N-side plates (4 pF of the 16 pF Cin) move from VREFR to INN and take
* Cn * (V(INN) - VREFR) from WE, which holds the integrator's and the VREFR buffer's offsets
* (review case 2), so the row runs over mismatch samples. 1 kHz clock from a 50 ohm source
* with 2 ns edges from 50 us (e_k = 50 us + k ms).
* The figure is read as in leak.sp: the input current that the chain reports (the DC current
* into WE and the charge moved into WE each period, q*fs, the N-side plate's included), in
* windows [e3, e4] and [e4, e5] (DVALID falls 2 and 3, one on each bank), the larger.
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
.param gainbits = 1
.param cinu = 16
.include benches/inc/leak.inc
