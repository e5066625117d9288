pga_tb: PGA transient, x2 at 800 kHz and x16 at 100 kHz, +-full scale, gain error at the end of phi2
* Two PGAs (pga_ota + pga_sc) side by side, each with its own bench timing:
*  a: x2 at 800 kHz (T = 1.25 us), bank step +-0.25 V;  b: x16 at 100 kHz (T = 10 us), +-31.25 mV.
* The bank's voltage alternates sign every period, so a pair of consecutive samples gives the
* gain as a difference (offset cancels) and any memory between periods shows as gain error.
* Measured pairs: a: samples 4 (+) and 5 (-); b: samples 3 (-) and 4 (+), i.e. after 3 or more
* periods, with the auto-zero in steady state.
* Figure: err = (Vout(k1) - Vout(k2)) / (Vexp(k1) - Vexp(k2)) - 1, in %, where
* Vout = V(OUTP) - V(OUTN) at CLK's falling edge (end of phi2, where the ADC samples) and
* Vexp = (Cin/Cf) * ((V(TN) - V(VREFR)) - (V(TP) - V(VCMR))), TP/TN at the sample (AZ opening,
* 0.3 ns after CLK rises), VCMR/VREFR at the end of phi2, all at the pga_sc pins.
* Also cm_dev_x2_mv, cm_dev_x16_mv: the outputs' CM less VCM at the same instants (full scale),
* the larger of the two samples.
.options reltol=1e-4
vdd vdd 0 {vdd}
* bench: the bank's Kelvin tap switch, about 1 kOhm on
.model swtap sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
* bench: release of the start-up servos at 10 ns
vsctl sctl 0 pwl(0 1 10n 1 11n 0)

* ================================================================ a: x2 at 800 kHz (GB1..3 low)
* bench: the bias block's 2 uA PMOS mirror into IB
ib_a vdd ib_a 2u
* bench: VCM from the MIM-decoupled divider, stood in by a source through 1 kOhm
vcm_a vcm0_a 0 0.65
rvcm_a vcm0_a vcm_a 1k
* bench: class-AB buffers VCMR (0.65 V) and VREFR (0.40 V), about 100 Ohm output resistance
vcmr_a cmr0_a 0 0.65
rcmr_a cmr0_a vcmr_a 100
vrefr_a rr0_a 0 0.40
rrefr_a rr0_a vrefr_a 100
* bench: the online bank's P plate (bottom plate), a ramp over each window to 0.65 V +- 0.25 V
* at the rising edge (sign alternates each period), back to the reset level 0.65 V at the
* swap; the N plate (top plate, INN) sits 2 mV above VREFR (the integrator's Iw/gm)
vbp_a bp_a 0 pwl(
+ 0 0.775 6.28e-07 0.9 6.29e-07 0.65 1.878e-06 0.4 1.879e-06 0.65 3.128e-06 0.9 
+ 3.129e-06 0.65 4.378e-06 0.4 4.379e-06 0.65 5.628e-06 0.9 5.629e-06 0.65 6.878e-06 0.4 
+ 6.879e-06 0.65 8.128e-06 0.9 8.129e-06 0.65 9.378e-06 0.4 )
vbn_a bn_a 0 0.402
* bench: Kelvin tap switches, about 1 kOhm on; off 0.5 ns after CLK rises, on 60 ns after it falls
stp_a bp_a tp_a tap_a 0 swtap
stn_a bn_a tn_a tap_a 0 swtap
vtap_a tap_a 0 pulse(1 0 625n 1n 1n 684n 1250n)
* bench: phasegen's PGA signals (1 ns edges), CLK rising at T/2 + kT, falling at kT
* AZ off 0.3 ns after CLK rises, on 21 ns after it falls
vaz_a az_a 0 pulse({vdd} 0 624.8n 1n 1n 644.7n 1250n)
* REF on 7 ns after CLK rises, off 20 ns after it falls
vref_a ref_a 0 pulse(0 {vdd} 631.5n 1n 1n 637n 1250n)
* CMFB clocks (non-overlapping): CMA (Cs to VCM/VBN) inside phi2, CMB (Cs across the
* outputs) inside phi1
vcma_a cma_a 0 pulse(0 {vdd} 633n 1n 1n 634n 1250n)
vcmb_a cmb_a 0 pulse({vdd} 0 622n 1n 1n 648n 1250n)
* gain select, static
vgb_a gb_a 0 0
xota_a xp_a xn_a outp_a outn_a vcm_a vcmr_a ib_a cma_a cmb_a vdd 0 pga_ota
xsc_a tp_a tn_a xp_a xn_a outp_a outn_a vcmr_a vrefr_a az_a ref_a
+ gb_a gb_a gb_a vdd 0 pga_sc
* bench: the off-macro ADC's sampling input, 2 pF per side
cadcp_a outp_a 0 2p
cadcn_a outn_a 0 2p
* bench-only start-up servo for the SC-CMFB's capacitor-held node CMC: for the operating point
* it sets CMC where the switched capacitors hold it in steady state (output CM at VCM), through
* 1e12 Ohm; at 10 ns it turns into a follower of CMC itself, so that no current flows in the
* transient and the CMFB runs on its own
eserv_a srv_a 0 vol='v(sctl)*(v(ib_a)+1000*((v(outp_a)+v(outn_a))/2-v(vcm_a)))+(1-v(sctl))*v(xota_a.cmc)'
rserv_a srv_a xota_a.cmc 1e12

* ================================================================ b: x16 at 100 kHz (GB1..3 high)
* bench: the bias block's 2 uA PMOS mirror into IB
ib_b vdd ib_b 2u
* bench: VCM from the MIM-decoupled divider, stood in by a source through 1 kOhm
vcm_b vcm0_b 0 0.65
rvcm_b vcm0_b vcm_b 1k
* bench: class-AB buffers VCMR (0.65 V) and VREFR (0.40 V), about 100 Ohm output resistance
vcmr_b cmr0_b 0 0.65
rcmr_b cmr0_b vcmr_b 100
vrefr_b rr0_b 0 0.40
rrefr_b rr0_b vrefr_b 100
* bench: the online bank's P plate (bottom plate), a ramp over each window to 0.65 V +- 0.03125 V
* at the rising edge (sign alternates each period), back to the reset level 0.65 V at the
* swap; the N plate (top plate, INN) sits 0.25 mV above VREFR (the integrator's Iw/gm)
vbp_b bp_b 0 pwl(
+ 0 0.665625 5.003e-06 0.68125 5.004e-06 0.65 1.5003e-05 0.61875 1.5004e-05 0.65 
+ 2.5003e-05 0.68125 2.5004e-05 0.65 3.5003e-05 0.61875 3.5004e-05 0.65 
+ 4.5003e-05 0.68125 4.5004e-05 0.65 5.5003e-05 0.61875 5.5004e-05 0.65 
+ 6.5003e-05 0.68125 6.5004e-05 0.65 7.5003e-05 0.61875 )
vbn_b bn_b 0 0.40025
* bench: Kelvin tap switches, about 1 kOhm on; off 0.5 ns after CLK rises, on 60 ns after it falls
stp_b bp_b tp_b tap_b 0 swtap
stn_b bn_b tn_b tap_b 0 swtap
vtap_b tap_b 0 pulse(1 0 5000n 1n 1n 5059n 10000n)
* bench: phasegen's PGA signals (1 ns edges), CLK rising at T/2 + kT, falling at kT
* AZ off 0.3 ns after CLK rises, on 21 ns after it falls
vaz_b az_b 0 pulse({vdd} 0 4999.8n 1n 1n 5019.7n 10000n)
* REF on 7 ns after CLK rises, off 20 ns after it falls
vref_b ref_b 0 pulse(0 {vdd} 5006.5n 1n 1n 5012n 10000n)
* CMFB clocks (non-overlapping): CMA (Cs to VCM/VBN) inside phi2, CMB (Cs across the
* outputs) inside phi1
vcma_b cma_b 0 pulse(0 {vdd} 5008n 1n 1n 5009n 10000n)
vcmb_b cmb_b 0 pulse({vdd} 0 4997n 1n 1n 5023n 10000n)
* gain select, static
vgb_b gb_b 0 {vdd}
xota_b xp_b xn_b outp_b outn_b vcm_b vcmr_b ib_b cma_b cmb_b vdd 0 pga_ota
xsc_b tp_b tn_b xp_b xn_b outp_b outn_b vcmr_b vrefr_b az_b ref_b
+ gb_b gb_b gb_b vdd 0 pga_sc
* bench: the off-macro ADC's sampling input, 2 pF per side
cadcp_b outp_b 0 2p
cadcn_b outn_b 0 2p
* bench-only start-up servo for the SC-CMFB's capacitor-held node CMC: for the operating point
* it sets CMC where the switched capacitors hold it in steady state (output CM at VCM), through
* 1e12 Ohm; at 10 ns it turns into a follower of CMC itself, so that no current flows in the
* transient and the CMFB runs on its own
eserv_b srv_b 0 vol='v(sctl)*(v(ib_b)+1000*((v(outp_b)+v(outn_b))/2-v(vcm_b)))+(1-v(sctl))*v(xota_b.cmc)'
rserv_b srv_b xota_b.cmc 1e12

.save v(outp_a) v(outn_a) v(tp_a) v(tn_a) v(vcmr_a) v(vrefr_a) v(outp_b) v(outn_b) v(tp_b) v(tn_b) v(vcmr_b) v(vrefr_b)
.control
set noaskquit
tran 1n 50.05u 0 5n
* every measure is preset to a sentinel; a failed meas keeps it and the deck prints nothing
let bad = 1e30
let tpa1 = bad
let tna1 = bad
let cma1 = bad
let rfa1 = bad
let voa1 = bad
let tpa2 = bad
let tna2 = bad
let cma2 = bad
let rfa2 = bad
let voa2 = bad
let tpb1 = bad
let tnb1 = bad
let cmb1 = bad
let rfb1 = bad
let vob1 = bad
let tpb2 = bad
let tnb2 = bad
let cmb2 = bad
let rfb2 = bad
let vob2 = bad
let vda = v(outp_a) - v(outn_a)
let vdb = v(outp_b) - v(outn_b)
* a (x2, T = 1.25 us): sample 4 at 5.625 us (+), end of its phi2 at 6.25 us; sample 5 at 6.875 us (-), end 7.5 us
meas tran tpa1 find v(tp_a) at=5.6253u
meas tran tna1 find v(tn_a) at=5.6253u
meas tran cma1 find v(vcmr_a) at=6.25u
meas tran rfa1 find v(vrefr_a) at=6.25u
meas tran voa1 find vda at=6.25u
meas tran tpa2 find v(tp_a) at=6.8753u
meas tran tna2 find v(tn_a) at=6.8753u
meas tran cma2 find v(vcmr_a) at=7.5u
meas tran rfa2 find v(vrefr_a) at=7.5u
meas tran voa2 find vda at=7.5u
* b (x16, T = 10 us): sample 3 at 35 us (-), end 40 us; sample 4 at 45 us (+), end 50 us
meas tran tpb1 find v(tp_b) at=35.0003u
meas tran tnb1 find v(tn_b) at=35.0003u
meas tran cmb1 find v(vcmr_b) at=40u
meas tran rfb1 find v(vrefr_b) at=40u
meas tran vob1 find vdb at=40u
meas tran tpb2 find v(tp_b) at=45.0003u
meas tran tnb2 find v(tn_b) at=45.0003u
meas tran cmb2 find v(vcmr_b) at=50u
meas tran rfb2 find v(vrefr_b) at=50u
meas tran vob2 find vdb at=50u
let chk = abs(tpa1)+abs(tna1)+abs(cma1)+abs(rfa1)+abs(voa1)+abs(tpa2)+abs(tna2)+abs(cma2)+abs(rfa2)+abs(voa2)
let chk = chk+abs(tpb1)+abs(tnb1)+abs(cmb1)+abs(rfb1)+abs(vob1)+abs(tpb2)+abs(tnb2)+abs(cmb2)+abs(rfb2)+abs(vob2)
if chk > 1e29
  echo "ERROR: a measure failed; no figure printed"
  quit 1
end
* expected outputs, Cin/Cf = 2 (a) and 16 (b)
let vea1 = 2*((tna1-rfa1)-(tpa1-cma1))
let vea2 = 2*((tna2-rfa2)-(tpa2-cma2))
let veb1 = 16*((tnb1-rfb1)-(tpb1-cmb1))
let veb2 = 16*((tnb2-rfb2)-(tpb2-cmb2))
echo "info: x2  Vout $&voa1 $&voa2 expected $&vea1 $&vea2"
echo "info: x16 Vout $&vob1 $&vob2 expected $&veb1 $&veb2"
let erra = 100*((voa1-voa2)/(vea1-vea2)-1)
let errb = 100*((vob1-vob2)/(veb1-veb2)-1)
echo "err_x2_pct = $&erra"
echo "err_x16_pct = $&errb"
* output CM at the ends of the measured phi2 (full scale, R16): the larger deviation from VCM
let cmd = v(outp_a) + v(outn_a)
let cmdb = v(outp_b) + v(outn_b)
let ca1 = bad
let ca2 = bad
let cb1 = bad
let cb2 = bad
meas tran ca1 find cmd at=6.25u
meas tran ca2 find cmd at=7.5u
meas tran cb1 find cmdb at=40u
meas tran cb2 find cmdb at=50u
if abs(ca1)+abs(ca2)+abs(cb1)+abs(cb2) > 1e29
  echo "ERROR: an output CM measure failed; no figure printed"
  quit 1
end
let da1 = 1000*(ca1/2 - 0.65)
let da2 = 1000*(ca2/2 - 0.65)
let db1 = 1000*(cb1/2 - 0.65)
let db2 = 1000*(cb2/2 - 0.65)
echo "info: output CM less VCM, x2 $&da1 $&da2 mV, x16 $&db1 $&db2 mV"
let cmx2 = da1
if abs(da2) > abs(da1)
  let cmx2 = da2
end
let cmx16 = db1
if abs(db2) > abs(db1)
  let cmx16 = db2
end
echo "cm_dev_x2_mv = $&cmx2"
echo "cm_dev_x16_mv = $&cmx16"
.endc
.end
