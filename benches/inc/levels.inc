* fathomreadout bench levels and the capacitance replica (architecture.md, doc/blocks.md)
* VREFL 0.40 V, VREFH 0.90 V and VSET = VREFL + ecell, each through 100 ohm (counted as
* noisy); IBIAS 2 uA into the pin. The deck sets .param ecell (and nullg, see below).
VVREFL vrefl_s 0 0.40
RVREFL vrefl_s VREFL 100
VVREFH vrefh_s 0 0.90
RVREFH vrefh_s VREFH 100
VVSET vset_s vnull_s {0.40 + ecell}
RVSET vset_s VSET 100
* baseline (bench only, off unless a deck sets .param nullg, in siemens): with the cell's Rct
* of 1 MOhm, every millivolt of RE-to-WE error is a nanoampere of cell current, a whole full
* scale of the 1 nA range. A deck that reads the 1 nA range with the cell takes a baseline as a
* user does: a constant added to VSET, found once with the cell at Iw = 0 and then held for
* every current. The bench finds it with a slow integrator of V(IF) - V(WE) into VSET (1 nF,
* nullg = 20 uS: 50 us) that runs only while the deck's gate NULLON is at 1 (a PWL source of
* the deck, over a stretch where Iw = 0 on the 1 nA range) and holds its level when the gate
* falls; with no gate source NULLON sits at 0 (RNULLON) and the baseline stays 0. The integrator
* starts from zero (.ic, held at the transient's operating point): left free there, its DC gain
* of 1e9 made the whole macro's operating point ill-posed (chain3, tt). Once held, the baseline
* moves nothing that follows the current: the Rct current's share of the signal stays in every
* read. pstat measures the error untrimmed.
RNULLON NULLON 0 1k noisy=0
BNULLI nnull 0 I = {nullg}*v(NULLON)*(v(IF) - v(WE))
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
