leak: working-electrode leakage, WE open, 1 nA range
* One macro (transistors, the sequencer in d_cosim); the Randles cell holds CE and RE but its
* working-electrode side is left unconnected, so nothing but the macro's own leakage and
* switch charge reaches WE. RANGE = 2, x2. 1 kHz clock from a 50 ohm source with 2 ns edges
* from 50 us (e_k = 50 us + k ms).
* The figure is the input current that the chain reports with WE open: the PGA output at a
* valid sample (DVALID's fall), referred to the input by equation (1) with the corner's
* capacitors, which holds the DC current into WE and the charge that the switches move into WE
* each window (q*fs). The row reads windows [e3, e4] and [e4, e5] (DVALID falls 2 and 3, one on
* each bank) and takes the larger; the first valid window, [e2, e3], reads several pA lower
* than the windows after it (printed as leak_first_pa; doc/failures.md, "WE leakage").
* KLU: the sparse solver for a deck of thousands of devices (about twice as fast here); only
* the solver changes, no tolerance
.param gainbits = 0
.param cinu = 2
.include benches/inc/leak.inc
