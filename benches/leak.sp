leak: working-electrode leakage, WE open, 1 nA range
* One macro (transistors, the sequencer in d_cosim); the Randles cell holds CE and RE but its
* working-electrode side is left unconnected, so nothing but the macro's own leakage and
* switch charge reaches WE. RANGE = 2, x2. 1 kHz clock from a 50 ohm source with 2 ns edges
* from 50 us (e_k = 50 us + k ms).
* The figure is the input current that the chain reports in one window: the PGA output at the
* first valid sample (DVALID fall 1, window [e2, e3]), referred to the input by equation (1)
* with the corner's capacitors. It is the DC current into WE plus the charge that the switches
* move into WE in that window (q*fs), under the default integration tolerances; single-window
* reads scatter with the tolerances (doc/datasheet.md, Results).
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
.param gainbits = 0
.param cinu = 2
.include benches/inc/leak.inc
