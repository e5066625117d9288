* bias_tb: bias block: IB_* currents, VCM, reset-charge settling of VCMR and VREFR; RE-to-WE DC error
*
* Bench-only: supply, VREFL/VREFH sources through 100 Ohm, the 2 uA into IBIAS, gate drives with
* 2 ns edges through 1 kOhm, the 50 pF "bank" capacitors (plain C: the bank's MIM stands here) and
* the PGA's Cin loads (16 pF through 1 kOhm on each buffer), 0 V ammeters.
.param vrl=0.40 vrh=0.90 vq=1.8
Vdd vdd 0 {vdd}
Vrl rl 0 {vrl}
Rrl rl vrefl 100
Vrh rh 0 {vrh}
Rrh rh vrefh 100
* 2 uA sourced into IBIAS (bench current reference)
Iib 0 ibias 2u
Vtest test 0 0
XB ibias test vrefl vrefh vcm vcmr vrefr ibi ibp ibc ibr vdd 0 bias
* ---- IB loads: each block's NMOS diode (int, pga: nfet_01v8 W4 L4, gate about 0.66 V), ammeters
Vai ibi ibi_d 0
XLI ibi_d ibi_d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vap ibp ibp_d 0
XLP ibp_d ibp_d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ctrl_amp and re_buf themselves load IB_CTRL and IB_REBUF (potentiostat loop below)
Vac ibc ibc_d 0
Var ibr ibr_d 0
* ---- reset-charge steps (transient starts from the operating point at E = 0, Iw = 0): 50 pF precharged 0.25 V away, switched on through a kit TG (about 1 kOhm)
* VCMR: +0.25 V step at 100 ns (gate on 100..1300 ns), -0.25 V step at 1500 ns
Vg1 g1s 0 pwl(0 0 100n 0 102n {vq} 1300n {vq} 1302n 0)
Rg1 g1s g1 1k
Vg2 g2s 0 pwl(0 0 1500n 0 1502n {vq} 2700n {vq} 2702n 0)
Rg2 g2s g2 1k
Vg1b g1bs 0 pwl(0 {vq} 100n {vq} 102n 0 1300n 0 1302n {vq})
Rg1b g1bs g1b 1k
Vg2b g2bs 0 pwl(0 {vq} 1500n {vq} 1502n 0 2700n 0 2702n {vq})
Rg2b g2bs g2b 1k
XSC1N vcmr g1 cc1 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSC1P vcmr g1b cc1 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cc1 cc1 0 50p
XSC2N vcmr g2 cc2 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSC2P vcmr g2b cc2 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cc2 cc2 0 50p
XSR1N vrefr g1 cr1 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSR1P vrefr g1b cr1 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cr1 cr1 0 50p
XSR2N vrefr g2 cr2 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSR2P vrefr g2b cr2 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cr2 cr2 0 50p
* next-stage loads: PGA Cin, up to 16 pF per side, through its switch (about 1 kOhm)
Rpc vcmr pc 1k
Cpc pc 0 16p
Rpr vrefr pr 1k
Cpr pr 0 16p
.ic v(cc1)=0.90 v(cc2)=0.40 v(cr1)=0.65 v(cr2)=0.15
* ---- potentiostat loop for the RE-to-WE error (ctrl_amp, re_buf, bench cell) ----
Vset vs 0 {vrl}
Rset vs vset 100
XCA vset reb we vrefl ce ibc_d vdd 0 0 vdd 0 ctrl_amp
XRB re reb ibr_d vdd vdd 0 re_buf
* bench cell: CE -Rce- solution -Rs- interface -(Rct || Cdl || Iw)- WE; RE from the solution via 10 k
Rce ce sol 1k
Rs sol itf 1k
Rct itf we 1Meg
Cdl itf we 200p
* Iw flows out of WE into the cell (positive Iw: from WE to the interface)
Iw we itf dc 0
Rre sol re 10k
* integrator's virtual ground stand-in: WE held at VREFL by a bench source
Vwe we 0 {vrl}
.save v(vcmr) v(vrefr) v(vrefl) v(cc1) v(cc2) v(cr1) v(cr2) v(vcm) i(vai) i(vap) i(vac) i(var) v(re) v(we) v(ce) v(reb)
.control
set noaskquit
op
let ib_int = i(vai)*1e6
let ib_pga = i(vap)*1e6
let ib_ctrl = i(vac)*1e6
let ib_rebuf = i(var)*1e6
let vcmv = v(vcm)
print v(vcmr) v(vrefr) v(vcm) v(re) v(we) v(ce) v(reb)
echo "ib_int_ua = $&ib_int"
echo "ib_pga_ua = $&ib_pga"
echo "ib_ctrl_ua = $&ib_ctrl"
echo "ib_rebuf_ua = $&ib_rebuf"
echo "vcm_v = $&vcmv"
let vcmr_off = (v(vcmr) - v(vcm))*1e3
let vrefr_off = (v(vrefr) - v(vrefl))*1e3
echo "vcmr_offset_mv = $&vcmr_off"
echo "vrefr_offset_mv = $&vrefr_off"
* ---- RE-to-WE DC error, loop closed: E = -100, 0, +430 mV, Iw = 0, +10 uA, -10 uA ----
setplot const
let errw = 0
let nrun = 0
foreach ev -0.1 0 0.43
  foreach iwv 0 10e-6 -10e-6
    alter vset dc = 0.40 + $ev
    alter iw dc = $iwv
    op
    let err = (v(re) - v(we) - $ev)*1e3
    echo "case E $ev Iw $iwv: RE-WE error $&err mV, CE $&v(ce)"
    * accumulate in the const plot (each op makes a new plot)
    set errs = "$&err"
    setplot const
    let errc = $errs
    let nrun = nrun + 1
    if abs(errc) > abs(errw)
      let errw = errc
    end
  end
end
if nrun < 9
  quit 1
end
echo "re_we_err_mv = $&errw"
alter vset dc = 0.40
alter iw dc = 0
tran 1n 2800n 0 2n
meas tran vcm0 find v(vcmr) at=95n
meas tran vcm1 find v(cc1) at=700n
meas tran vcm2 find v(vcmr) at=1495n
meas tran vcm3 find v(cc2) at=2100n
meas tran vrf0 find v(vrefr) at=95n
meas tran vrf1 find v(cr1) at=700n
meas tran vrf2 find v(vrefr) at=1495n
meas tran vrf3 find v(cr2) at=2100n
let ea = (vcm1 - vcm0)/0.25*100
let eb = (vcm3 - vcm2)/0.25*100
let ec = (vrf1 - vrf0)/0.25*100
let ed = (vrf3 - vrf2)/0.25*100
if abs(ea) > abs(eb)
  let vcmr_settle = ea
else
  let vcmr_settle = eb
end
if abs(ec) > abs(ed)
  let vrefr_settle = ec
else
  let vrefr_settle = ed
end
echo "vcmr_settle_pct = $&vcmr_settle"
echo "vrefr_settle_pct = $&vrefr_settle"
.endc
.end
