* fathomreadout bench levels and the capacitance replica (architecture.md, doc/blocks.md)
* VREFL 0.40 V, VREFH 0.90 V and VSET = VREFL + ecell, each through 100 ohm (counted as
* noisy); IBIAS 2 uA into the pin. The deck sets .param ecell (and nullg, see below).
VVREFL vrefl_s 0 0.40
RVREFL vrefl_s VREFL 100
VVREFH vrefh_s 0 0.90
RVREFH vrefh_s VREFH 100
VVSET vset_s vnull_s {0.40 + ecell}
RVSET vset_s VSET 100
* baseline null (bench only, off unless a deck sets .param nullg, in siemens): with the cell's
* Rct of 1 MOhm, every millivolt of RE-to-WE error is a nanoampere of cell current, a whole full
* scale of the 1 nA range. A deck that reads the 1 nA range with the cell nulls that baseline as
* a user does: a slow bench integrator (1 nF, nullg = 1 uS: 1 ms) adds to VSET what holds the
* mean current in Rct at zero (V(IF) = V(WE)). It starts from zero (.ic, held at the transient's
* operating point): left free there, its DC gain of 1e9 made the whole macro's operating point
* ill-posed, and with the control amplifier for noise the solver fell back to a transient op
* that left the null at 0.1 V (chain3, tt). The gain reads take two currents, so the null moves
* no gain figure; pstat measures the error untrimmed.
BNULLI nnull 0 I = {nullg}*(v(IF) - v(WE))
CNULL nnull 0 1n
RNULL nnull 0 1e15 noisy=0
BNULLV vnull_s 0 V = v(nnull)
.ic v(nnull)=0
IIBIAS 0 IBIAS 2u
* replica of the blocks' 1 pF MIM unit (22.2 x 22.2 um), driven by a 1 V/us ramp from
* 100 ns to 1.1 us: its current gives the corner's unit capacitance, from which the deck
* states Cint, Cin, Cf and Ctest (every capacitor of the chain is made of this unit)
XCU cu_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
VCU cu_s 0 PWL(0 0 100n 0 1.1u 1)
RCU cu_s cu_n 10
* the ADC that reads VOUTP/VOUTN: 2 pF sampling input on each side
CADCP VOUTP 0 2p
CADCN VOUTN 0 2p
