stabpga: PGA loop phase margins (differential and CMFB) at frozen switch states
* Each case is a PGA (pga_sc + the three parts of pga_ota: pga_ota_core, pga_ota_cmfb and the CM
* keeper pga_ota_cmk, the same devices that pga_ota wires together) with its switches frozen, loaded as in use:
* ADC sampling input 2 pF per side, references through 100 Ohm, taps through 1 kOhm, VCM
* through 1 kOhm, IB 2 uA. Cases: phi2 (amplify and hold; AZ low, REF high, CMA high) at x2
* and x16, and phi1 (auto-zero, unity feedback; AZ high, REF low, CMB high) at x2 and x16.
* Two copies of each case: one probed in the differential loop, one in the CMFB loop.
* Probe (Middlebrook / Tian double injection): a series voltage source from the return side
* (a) to the forward side (b) and a shunt current source into a, at
*  - differential loop: the OTA inputs (between pga_sc's XP/XN and the OTA's INP/INN), driven
*    antisymmetrically (+1/2 on P, -1/2 on N), so only the differential loop is excited;
*  - CMFB loop: node CMC between pga_ota_cmfb with the keeper (sense capacitors and keeper
*    output, return) and pga_ota_core (trimmed sinks' gates, forward).
* Run 1: voltage injection, Tv = -v(a)/v(b); run 2: current injection, Ti = i_a/i_b (currents
* from the junction into the return and forward sides); T = (Tv*Ti - 1)/(Tv + Ti + 2).
* PM = 180 deg - |phase(T)|, phase in (-180, 180], at the first frequency where |T| falls
* through 1 (0 dB); the keeper's integral term made the unwrapped phase start a turn away. A loop with
* no crossing gives no margin and the deck prints nothing (benches/stabpga_check.sp tests the
* same code on a loop of known margin and on one with no crossing).
* Capacitor-held nodes (no DC path in a frozen switch state), bench-only DC servos:
*  - phi2 top plates XP/XN: 1e12 Ohm from OUTN to XP and from OUTP to XN, the DC state that
*    auto-zero leaves with no signal (0.05 Hz with the 3 pF on each node);
*  - CMC: 1e12 Ohm from a source at V(IB) + 1000*(Vcm(out) - VCM); this sets the level that the
*    switched Cs holds in steady state (output CM at VCM) against the off switches' leakage;
*    its weight against the 0.4 pF sense capacitors is below 0.1 % above 400 kHz, far below
*    the loops' unity crossings (MHz).
vdd vdd 0 {vdd}
* the two halves of pga_ota are local subcircuits of its file
.include cells/pga_ota.spice

* ================================================================ phi2 x2, differential loop
ib_p2x2d vdd ib_p2x2d 2u
vvcm_p2x2d vcm0_p2x2d 0 0.65
rvcm_p2x2d vcm0_p2x2d vcm_p2x2d 1k
vcmr_p2x2d cmr0_p2x2d 0 0.65
rcmr_p2x2d cmr0_p2x2d vcmr_p2x2d 100
vrefr_p2x2d rr0_p2x2d 0 0.40
rrefr_p2x2d rr0_p2x2d vrefr_p2x2d 100
* bank plates through the Kelvin taps (1 kOhm)
vbp_p2x2d bp_p2x2d 0 0.65
rtp_p2x2d bp_p2x2d tp_p2x2d 1k
vbn_p2x2d bn_p2x2d 0 0.40
rtn_p2x2d bn_p2x2d tn_p2x2d 1k
vaz_p2x2d az_p2x2d 0 0
vref_p2x2d ref_p2x2d 0 {vdd}
vcma_p2x2d cma_p2x2d 0 {vdd}
vcmb_p2x2d cmb_p2x2d 0 0
vgb_p2x2d gb_p2x2d 0 0
xsc_p2x2d tp_p2x2d tn_p2x2d xpa_p2x2d xna_p2x2d outp_p2x2d outn_p2x2d vcmr_p2x2d vrefr_p2x2d az_p2x2d ref_p2x2d gb_p2x2d gb_p2x2d gb_p2x2d vdd 0 pga_sc
* differential probe: a = pga_sc side, b = OTA side
vinjp_p2x2d xpb_p2x2d xpa_p2x2d dc 0 ac 0.5
vinjn_p2x2d xna_p2x2d xnb_p2x2d dc 0 ac 0.5
iinjp_p2x2d 0 xpa_p2x2d dc 0 ac 0
iinjn_p2x2d xna_p2x2d 0 dc 0 ac 0
vcmc_p2x2d cmcb_p2x2d cmca_p2x2d 0
xcore_p2x2d xpb_p2x2d xnb_p2x2d outp_p2x2d outn_p2x2d cmcb_p2x2d ib_p2x2d vdd 0 pga_ota_core
xcmfb_p2x2d outp_p2x2d outn_p2x2d cmca_p2x2d ib_p2x2d vcm_p2x2d cma_p2x2d cmb_p2x2d vdd 0 pga_ota_cmfb
xcmk_p2x2d outp_p2x2d outn_p2x2d cmca_p2x2d vcm_p2x2d ib_p2x2d vdd 0 pga_ota_cmk
* bench: ADC sampling input, 2 pF per side
cadcp_p2x2d outp_p2x2d 0 2p
cadcn_p2x2d outn_p2x2d 0 2p
* bench-only DC servos (see the head of the deck)
rsxp_p2x2d outn_p2x2d xpa_p2x2d 1e12
rsxn_p2x2d outp_p2x2d xna_p2x2d 1e12
esrv_p2x2d srv_p2x2d 0 vol='v(ib_p2x2d)+1000*((v(outp_p2x2d)+v(outn_p2x2d))/2-v(vcm_p2x2d))'
rsrv_p2x2d srv_p2x2d cmca_p2x2d 1e12

* ================================================================ phi2 x2, CMFB loop
ib_p2x2c vdd ib_p2x2c 2u
vvcm_p2x2c vcm0_p2x2c 0 0.65
rvcm_p2x2c vcm0_p2x2c vcm_p2x2c 1k
vcmr_p2x2c cmr0_p2x2c 0 0.65
rcmr_p2x2c cmr0_p2x2c vcmr_p2x2c 100
vrefr_p2x2c rr0_p2x2c 0 0.40
rrefr_p2x2c rr0_p2x2c vrefr_p2x2c 100
* bank plates through the Kelvin taps (1 kOhm)
vbp_p2x2c bp_p2x2c 0 0.65
rtp_p2x2c bp_p2x2c tp_p2x2c 1k
vbn_p2x2c bn_p2x2c 0 0.40
rtn_p2x2c bn_p2x2c tn_p2x2c 1k
vaz_p2x2c az_p2x2c 0 0
vref_p2x2c ref_p2x2c 0 {vdd}
vcma_p2x2c cma_p2x2c 0 {vdd}
vcmb_p2x2c cmb_p2x2c 0 0
vgb_p2x2c gb_p2x2c 0 0
xsc_p2x2c tp_p2x2c tn_p2x2c xpa_p2x2c xna_p2x2c outp_p2x2c outn_p2x2c vcmr_p2x2c vrefr_p2x2c az_p2x2c ref_p2x2c gb_p2x2c gb_p2x2c gb_p2x2c vdd 0 pga_sc
vinjp_p2x2c xpb_p2x2c xpa_p2x2c 0
vinjn_p2x2c xna_p2x2c xnb_p2x2c 0
* CMFB probe: a = pga_ota_cmfb side (CMC), b = pga_ota_core side
vcmc_p2x2c cmcb_p2x2c cmca_p2x2c dc 0 ac 1
icmc_p2x2c 0 cmca_p2x2c dc 0 ac 0
xcore_p2x2c xpb_p2x2c xnb_p2x2c outp_p2x2c outn_p2x2c cmcb_p2x2c ib_p2x2c vdd 0 pga_ota_core
xcmfb_p2x2c outp_p2x2c outn_p2x2c cmca_p2x2c ib_p2x2c vcm_p2x2c cma_p2x2c cmb_p2x2c vdd 0 pga_ota_cmfb
xcmk_p2x2c outp_p2x2c outn_p2x2c cmca_p2x2c vcm_p2x2c ib_p2x2c vdd 0 pga_ota_cmk
* bench: ADC sampling input, 2 pF per side
cadcp_p2x2c outp_p2x2c 0 2p
cadcn_p2x2c outn_p2x2c 0 2p
* bench-only DC servos (see the head of the deck)
rsxp_p2x2c outn_p2x2c xpa_p2x2c 1e12
rsxn_p2x2c outp_p2x2c xna_p2x2c 1e12
esrv_p2x2c srv_p2x2c 0 vol='v(ib_p2x2c)+1000*((v(outp_p2x2c)+v(outn_p2x2c))/2-v(vcm_p2x2c))'
rsrv_p2x2c srv_p2x2c cmca_p2x2c 1e12

* ================================================================ phi2 x16, differential loop
ib_p2x16d vdd ib_p2x16d 2u
vvcm_p2x16d vcm0_p2x16d 0 0.65
rvcm_p2x16d vcm0_p2x16d vcm_p2x16d 1k
vcmr_p2x16d cmr0_p2x16d 0 0.65
rcmr_p2x16d cmr0_p2x16d vcmr_p2x16d 100
vrefr_p2x16d rr0_p2x16d 0 0.40
rrefr_p2x16d rr0_p2x16d vrefr_p2x16d 100
* bank plates through the Kelvin taps (1 kOhm)
vbp_p2x16d bp_p2x16d 0 0.65
rtp_p2x16d bp_p2x16d tp_p2x16d 1k
vbn_p2x16d bn_p2x16d 0 0.40
rtn_p2x16d bn_p2x16d tn_p2x16d 1k
vaz_p2x16d az_p2x16d 0 0
vref_p2x16d ref_p2x16d 0 {vdd}
vcma_p2x16d cma_p2x16d 0 {vdd}
vcmb_p2x16d cmb_p2x16d 0 0
vgb_p2x16d gb_p2x16d 0 {vdd}
xsc_p2x16d tp_p2x16d tn_p2x16d xpa_p2x16d xna_p2x16d outp_p2x16d outn_p2x16d vcmr_p2x16d vrefr_p2x16d az_p2x16d ref_p2x16d gb_p2x16d gb_p2x16d gb_p2x16d vdd 0 pga_sc
* differential probe: a = pga_sc side, b = OTA side
vinjp_p2x16d xpb_p2x16d xpa_p2x16d dc 0 ac 0.5
vinjn_p2x16d xna_p2x16d xnb_p2x16d dc 0 ac 0.5
iinjp_p2x16d 0 xpa_p2x16d dc 0 ac 0
iinjn_p2x16d xna_p2x16d 0 dc 0 ac 0
vcmc_p2x16d cmcb_p2x16d cmca_p2x16d 0
xcore_p2x16d xpb_p2x16d xnb_p2x16d outp_p2x16d outn_p2x16d cmcb_p2x16d ib_p2x16d vdd 0 pga_ota_core
xcmfb_p2x16d outp_p2x16d outn_p2x16d cmca_p2x16d ib_p2x16d vcm_p2x16d cma_p2x16d cmb_p2x16d vdd 0 pga_ota_cmfb
xcmk_p2x16d outp_p2x16d outn_p2x16d cmca_p2x16d vcm_p2x16d ib_p2x16d vdd 0 pga_ota_cmk
* bench: ADC sampling input, 2 pF per side
cadcp_p2x16d outp_p2x16d 0 2p
cadcn_p2x16d outn_p2x16d 0 2p
* bench-only DC servos (see the head of the deck)
rsxp_p2x16d outn_p2x16d xpa_p2x16d 1e12
rsxn_p2x16d outp_p2x16d xna_p2x16d 1e12
esrv_p2x16d srv_p2x16d 0 vol='v(ib_p2x16d)+1000*((v(outp_p2x16d)+v(outn_p2x16d))/2-v(vcm_p2x16d))'
rsrv_p2x16d srv_p2x16d cmca_p2x16d 1e12

* ================================================================ phi2 x16, CMFB loop
ib_p2x16c vdd ib_p2x16c 2u
vvcm_p2x16c vcm0_p2x16c 0 0.65
rvcm_p2x16c vcm0_p2x16c vcm_p2x16c 1k
vcmr_p2x16c cmr0_p2x16c 0 0.65
rcmr_p2x16c cmr0_p2x16c vcmr_p2x16c 100
vrefr_p2x16c rr0_p2x16c 0 0.40
rrefr_p2x16c rr0_p2x16c vrefr_p2x16c 100
* bank plates through the Kelvin taps (1 kOhm)
vbp_p2x16c bp_p2x16c 0 0.65
rtp_p2x16c bp_p2x16c tp_p2x16c 1k
vbn_p2x16c bn_p2x16c 0 0.40
rtn_p2x16c bn_p2x16c tn_p2x16c 1k
vaz_p2x16c az_p2x16c 0 0
vref_p2x16c ref_p2x16c 0 {vdd}
vcma_p2x16c cma_p2x16c 0 {vdd}
vcmb_p2x16c cmb_p2x16c 0 0
vgb_p2x16c gb_p2x16c 0 {vdd}
xsc_p2x16c tp_p2x16c tn_p2x16c xpa_p2x16c xna_p2x16c outp_p2x16c outn_p2x16c vcmr_p2x16c vrefr_p2x16c az_p2x16c ref_p2x16c gb_p2x16c gb_p2x16c gb_p2x16c vdd 0 pga_sc
vinjp_p2x16c xpb_p2x16c xpa_p2x16c 0
vinjn_p2x16c xna_p2x16c xnb_p2x16c 0
* CMFB probe: a = pga_ota_cmfb side (CMC), b = pga_ota_core side
vcmc_p2x16c cmcb_p2x16c cmca_p2x16c dc 0 ac 1
icmc_p2x16c 0 cmca_p2x16c dc 0 ac 0
xcore_p2x16c xpb_p2x16c xnb_p2x16c outp_p2x16c outn_p2x16c cmcb_p2x16c ib_p2x16c vdd 0 pga_ota_core
xcmfb_p2x16c outp_p2x16c outn_p2x16c cmca_p2x16c ib_p2x16c vcm_p2x16c cma_p2x16c cmb_p2x16c vdd 0 pga_ota_cmfb
xcmk_p2x16c outp_p2x16c outn_p2x16c cmca_p2x16c vcm_p2x16c ib_p2x16c vdd 0 pga_ota_cmk
* bench: ADC sampling input, 2 pF per side
cadcp_p2x16c outp_p2x16c 0 2p
cadcn_p2x16c outn_p2x16c 0 2p
* bench-only DC servos (see the head of the deck)
rsxp_p2x16c outn_p2x16c xpa_p2x16c 1e12
rsxn_p2x16c outp_p2x16c xna_p2x16c 1e12
esrv_p2x16c srv_p2x16c 0 vol='v(ib_p2x16c)+1000*((v(outp_p2x16c)+v(outn_p2x16c))/2-v(vcm_p2x16c))'
rsrv_p2x16c srv_p2x16c cmca_p2x16c 1e12

* ================================================================ phi1 x2, differential loop
ib_p1x2d vdd ib_p1x2d 2u
vvcm_p1x2d vcm0_p1x2d 0 0.65
rvcm_p1x2d vcm0_p1x2d vcm_p1x2d 1k
vcmr_p1x2d cmr0_p1x2d 0 0.65
rcmr_p1x2d cmr0_p1x2d vcmr_p1x2d 100
vrefr_p1x2d rr0_p1x2d 0 0.40
rrefr_p1x2d rr0_p1x2d vrefr_p1x2d 100
* bank plates through the Kelvin taps (1 kOhm)
vbp_p1x2d bp_p1x2d 0 0.65
rtp_p1x2d bp_p1x2d tp_p1x2d 1k
vbn_p1x2d bn_p1x2d 0 0.40
rtn_p1x2d bn_p1x2d tn_p1x2d 1k
vaz_p1x2d az_p1x2d 0 {vdd}
vref_p1x2d ref_p1x2d 0 0
vcma_p1x2d cma_p1x2d 0 0
vcmb_p1x2d cmb_p1x2d 0 {vdd}
vgb_p1x2d gb_p1x2d 0 0
xsc_p1x2d tp_p1x2d tn_p1x2d xpa_p1x2d xna_p1x2d outp_p1x2d outn_p1x2d vcmr_p1x2d vrefr_p1x2d az_p1x2d ref_p1x2d gb_p1x2d gb_p1x2d gb_p1x2d vdd 0 pga_sc
* differential probe: a = pga_sc side, b = OTA side
vinjp_p1x2d xpb_p1x2d xpa_p1x2d dc 0 ac 0.5
vinjn_p1x2d xna_p1x2d xnb_p1x2d dc 0 ac 0.5
iinjp_p1x2d 0 xpa_p1x2d dc 0 ac 0
iinjn_p1x2d xna_p1x2d 0 dc 0 ac 0
vcmc_p1x2d cmcb_p1x2d cmca_p1x2d 0
xcore_p1x2d xpb_p1x2d xnb_p1x2d outp_p1x2d outn_p1x2d cmcb_p1x2d ib_p1x2d vdd 0 pga_ota_core
xcmfb_p1x2d outp_p1x2d outn_p1x2d cmca_p1x2d ib_p1x2d vcm_p1x2d cma_p1x2d cmb_p1x2d vdd 0 pga_ota_cmfb
xcmk_p1x2d outp_p1x2d outn_p1x2d cmca_p1x2d vcm_p1x2d ib_p1x2d vdd 0 pga_ota_cmk
* bench: ADC sampling input, 2 pF per side
cadcp_p1x2d outp_p1x2d 0 2p
cadcn_p1x2d outn_p1x2d 0 2p
* bench-only DC servos (see the head of the deck)
rsxp_p1x2d outn_p1x2d xpa_p1x2d 1e12
rsxn_p1x2d outp_p1x2d xna_p1x2d 1e12
esrv_p1x2d srv_p1x2d 0 vol='v(ib_p1x2d)+1000*((v(outp_p1x2d)+v(outn_p1x2d))/2-v(vcm_p1x2d))'
rsrv_p1x2d srv_p1x2d cmca_p1x2d 1e12

* ================================================================ phi1 x2, CMFB loop
ib_p1x2c vdd ib_p1x2c 2u
vvcm_p1x2c vcm0_p1x2c 0 0.65
rvcm_p1x2c vcm0_p1x2c vcm_p1x2c 1k
vcmr_p1x2c cmr0_p1x2c 0 0.65
rcmr_p1x2c cmr0_p1x2c vcmr_p1x2c 100
vrefr_p1x2c rr0_p1x2c 0 0.40
rrefr_p1x2c rr0_p1x2c vrefr_p1x2c 100
* bank plates through the Kelvin taps (1 kOhm)
vbp_p1x2c bp_p1x2c 0 0.65
rtp_p1x2c bp_p1x2c tp_p1x2c 1k
vbn_p1x2c bn_p1x2c 0 0.40
rtn_p1x2c bn_p1x2c tn_p1x2c 1k
vaz_p1x2c az_p1x2c 0 {vdd}
vref_p1x2c ref_p1x2c 0 0
vcma_p1x2c cma_p1x2c 0 0
vcmb_p1x2c cmb_p1x2c 0 {vdd}
vgb_p1x2c gb_p1x2c 0 0
xsc_p1x2c tp_p1x2c tn_p1x2c xpa_p1x2c xna_p1x2c outp_p1x2c outn_p1x2c vcmr_p1x2c vrefr_p1x2c az_p1x2c ref_p1x2c gb_p1x2c gb_p1x2c gb_p1x2c vdd 0 pga_sc
vinjp_p1x2c xpb_p1x2c xpa_p1x2c 0
vinjn_p1x2c xna_p1x2c xnb_p1x2c 0
* CMFB probe: a = pga_ota_cmfb side (CMC), b = pga_ota_core side
vcmc_p1x2c cmcb_p1x2c cmca_p1x2c dc 0 ac 1
icmc_p1x2c 0 cmca_p1x2c dc 0 ac 0
xcore_p1x2c xpb_p1x2c xnb_p1x2c outp_p1x2c outn_p1x2c cmcb_p1x2c ib_p1x2c vdd 0 pga_ota_core
xcmfb_p1x2c outp_p1x2c outn_p1x2c cmca_p1x2c ib_p1x2c vcm_p1x2c cma_p1x2c cmb_p1x2c vdd 0 pga_ota_cmfb
xcmk_p1x2c outp_p1x2c outn_p1x2c cmca_p1x2c vcm_p1x2c ib_p1x2c vdd 0 pga_ota_cmk
* bench: ADC sampling input, 2 pF per side
cadcp_p1x2c outp_p1x2c 0 2p
cadcn_p1x2c outn_p1x2c 0 2p
* bench-only DC servos (see the head of the deck)
rsxp_p1x2c outn_p1x2c xpa_p1x2c 1e12
rsxn_p1x2c outp_p1x2c xna_p1x2c 1e12
esrv_p1x2c srv_p1x2c 0 vol='v(ib_p1x2c)+1000*((v(outp_p1x2c)+v(outn_p1x2c))/2-v(vcm_p1x2c))'
rsrv_p1x2c srv_p1x2c cmca_p1x2c 1e12

* ================================================================ phi1 x16, differential loop
ib_p1x16d vdd ib_p1x16d 2u
vvcm_p1x16d vcm0_p1x16d 0 0.65
rvcm_p1x16d vcm0_p1x16d vcm_p1x16d 1k
vcmr_p1x16d cmr0_p1x16d 0 0.65
rcmr_p1x16d cmr0_p1x16d vcmr_p1x16d 100
vrefr_p1x16d rr0_p1x16d 0 0.40
rrefr_p1x16d rr0_p1x16d vrefr_p1x16d 100
* bank plates through the Kelvin taps (1 kOhm)
vbp_p1x16d bp_p1x16d 0 0.65
rtp_p1x16d bp_p1x16d tp_p1x16d 1k
vbn_p1x16d bn_p1x16d 0 0.40
rtn_p1x16d bn_p1x16d tn_p1x16d 1k
vaz_p1x16d az_p1x16d 0 {vdd}
vref_p1x16d ref_p1x16d 0 0
vcma_p1x16d cma_p1x16d 0 0
vcmb_p1x16d cmb_p1x16d 0 {vdd}
vgb_p1x16d gb_p1x16d 0 {vdd}
xsc_p1x16d tp_p1x16d tn_p1x16d xpa_p1x16d xna_p1x16d outp_p1x16d outn_p1x16d vcmr_p1x16d vrefr_p1x16d az_p1x16d ref_p1x16d gb_p1x16d gb_p1x16d gb_p1x16d vdd 0 pga_sc
* differential probe: a = pga_sc side, b = OTA side
vinjp_p1x16d xpb_p1x16d xpa_p1x16d dc 0 ac 0.5
vinjn_p1x16d xna_p1x16d xnb_p1x16d dc 0 ac 0.5
iinjp_p1x16d 0 xpa_p1x16d dc 0 ac 0
iinjn_p1x16d xna_p1x16d 0 dc 0 ac 0
vcmc_p1x16d cmcb_p1x16d cmca_p1x16d 0
xcore_p1x16d xpb_p1x16d xnb_p1x16d outp_p1x16d outn_p1x16d cmcb_p1x16d ib_p1x16d vdd 0 pga_ota_core
xcmfb_p1x16d outp_p1x16d outn_p1x16d cmca_p1x16d ib_p1x16d vcm_p1x16d cma_p1x16d cmb_p1x16d vdd 0 pga_ota_cmfb
xcmk_p1x16d outp_p1x16d outn_p1x16d cmca_p1x16d vcm_p1x16d ib_p1x16d vdd 0 pga_ota_cmk
* bench: ADC sampling input, 2 pF per side
cadcp_p1x16d outp_p1x16d 0 2p
cadcn_p1x16d outn_p1x16d 0 2p
* bench-only DC servos (see the head of the deck)
rsxp_p1x16d outn_p1x16d xpa_p1x16d 1e12
rsxn_p1x16d outp_p1x16d xna_p1x16d 1e12
esrv_p1x16d srv_p1x16d 0 vol='v(ib_p1x16d)+1000*((v(outp_p1x16d)+v(outn_p1x16d))/2-v(vcm_p1x16d))'
rsrv_p1x16d srv_p1x16d cmca_p1x16d 1e12

* ================================================================ phi1 x16, CMFB loop
ib_p1x16c vdd ib_p1x16c 2u
vvcm_p1x16c vcm0_p1x16c 0 0.65
rvcm_p1x16c vcm0_p1x16c vcm_p1x16c 1k
vcmr_p1x16c cmr0_p1x16c 0 0.65
rcmr_p1x16c cmr0_p1x16c vcmr_p1x16c 100
vrefr_p1x16c rr0_p1x16c 0 0.40
rrefr_p1x16c rr0_p1x16c vrefr_p1x16c 100
* bank plates through the Kelvin taps (1 kOhm)
vbp_p1x16c bp_p1x16c 0 0.65
rtp_p1x16c bp_p1x16c tp_p1x16c 1k
vbn_p1x16c bn_p1x16c 0 0.40
rtn_p1x16c bn_p1x16c tn_p1x16c 1k
vaz_p1x16c az_p1x16c 0 {vdd}
vref_p1x16c ref_p1x16c 0 0
vcma_p1x16c cma_p1x16c 0 0
vcmb_p1x16c cmb_p1x16c 0 {vdd}
vgb_p1x16c gb_p1x16c 0 {vdd}
xsc_p1x16c tp_p1x16c tn_p1x16c xpa_p1x16c xna_p1x16c outp_p1x16c outn_p1x16c vcmr_p1x16c vrefr_p1x16c az_p1x16c ref_p1x16c gb_p1x16c gb_p1x16c gb_p1x16c vdd 0 pga_sc
vinjp_p1x16c xpb_p1x16c xpa_p1x16c 0
vinjn_p1x16c xna_p1x16c xnb_p1x16c 0
* CMFB probe: a = pga_ota_cmfb side (CMC), b = pga_ota_core side
vcmc_p1x16c cmcb_p1x16c cmca_p1x16c dc 0 ac 1
icmc_p1x16c 0 cmca_p1x16c dc 0 ac 0
xcore_p1x16c xpb_p1x16c xnb_p1x16c outp_p1x16c outn_p1x16c cmcb_p1x16c ib_p1x16c vdd 0 pga_ota_core
xcmfb_p1x16c outp_p1x16c outn_p1x16c cmca_p1x16c ib_p1x16c vcm_p1x16c cma_p1x16c cmb_p1x16c vdd 0 pga_ota_cmfb
xcmk_p1x16c outp_p1x16c outn_p1x16c cmca_p1x16c vcm_p1x16c ib_p1x16c vdd 0 pga_ota_cmk
* bench: ADC sampling input, 2 pF per side
cadcp_p1x16c outp_p1x16c 0 2p
cadcn_p1x16c outn_p1x16c 0 2p
* bench-only DC servos (see the head of the deck)
rsxp_p1x16c outn_p1x16c xpa_p1x16c 1e12
rsxn_p1x16c outp_p1x16c xna_p1x16c 1e12
esrv_p1x16c srv_p1x16c 0 vol='v(ib_p1x16c)+1000*((v(outp_p1x16c)+v(outn_p1x16c))/2-v(vcm_p1x16c))'
rsrv_p1x16c srv_p1x16c cmca_p1x16c 1e12

.control
set noaskquit
op
* supply current of one PGA: VDD current of the eight copies over 8
let ivdd_ua = -i(vdd)*1e6/8
echo "info: supply per PGA (OTA + switch logic) $&ivdd_ua uA"
ac dec 40 1k 1g
* run 1: voltage injection (ac1)
let tv_p2x2d = -(v(xpa_p2x2d)-v(xna_p2x2d))/(v(xpb_p2x2d)-v(xnb_p2x2d))
let tv_p2x2c = -v(cmca_p2x2c)/v(cmcb_p2x2c)
let tv_p2x16d = -(v(xpa_p2x16d)-v(xna_p2x16d))/(v(xpb_p2x16d)-v(xnb_p2x16d))
let tv_p2x16c = -v(cmca_p2x16c)/v(cmcb_p2x16c)
let tv_p1x2d = -(v(xpa_p1x2d)-v(xna_p1x2d))/(v(xpb_p1x2d)-v(xnb_p1x2d))
let tv_p1x2c = -v(cmca_p1x2c)/v(cmcb_p1x2c)
let tv_p1x16d = -(v(xpa_p1x16d)-v(xna_p1x16d))/(v(xpb_p1x16d)-v(xnb_p1x16d))
let tv_p1x16c = -v(cmca_p1x16c)/v(cmcb_p1x16c)
setplot ac1
* run 2: current injection (ac2)
alter vinjp_p2x2d acmag=0
alter vinjn_p2x2d acmag=0
alter iinjp_p2x2d acmag=0.5
alter iinjn_p2x2d acmag=0.5
alter vcmc_p2x2c acmag=0
alter icmc_p2x2c acmag=1
alter vinjp_p2x16d acmag=0
alter vinjn_p2x16d acmag=0
alter iinjp_p2x16d acmag=0.5
alter iinjn_p2x16d acmag=0.5
alter vcmc_p2x16c acmag=0
alter icmc_p2x16c acmag=1
alter vinjp_p1x2d acmag=0
alter vinjn_p1x2d acmag=0
alter iinjp_p1x2d acmag=0.5
alter iinjn_p1x2d acmag=0.5
alter vcmc_p1x2c acmag=0
alter icmc_p1x2c acmag=1
alter vinjp_p1x16d acmag=0
alter vinjn_p1x16d acmag=0
alter iinjp_p1x16d acmag=0.5
alter iinjn_p1x16d acmag=0.5
alter vcmc_p1x16c acmag=0
alter icmc_p1x16c acmag=1
ac dec 40 1k 1g
let ib_p2x2d = -i(vinjp_p2x2d) - i(vinjn_p2x2d)
let ti_p2x2d = (1 - ib_p2x2d)/ib_p2x2d
let t_p2x2d = (ac1.tv_p2x2d*ti_p2x2d - 1)/(ac1.tv_p2x2d + ti_p2x2d + 2)
let ib_p2x2c = -i(vcmc_p2x2c)
let ti_p2x2c = (1 - ib_p2x2c)/ib_p2x2c
let t_p2x2c = (ac1.tv_p2x2c*ti_p2x2c - 1)/(ac1.tv_p2x2c + ti_p2x2c + 2)
let ib_p2x16d = -i(vinjp_p2x16d) - i(vinjn_p2x16d)
let ti_p2x16d = (1 - ib_p2x16d)/ib_p2x16d
let t_p2x16d = (ac1.tv_p2x16d*ti_p2x16d - 1)/(ac1.tv_p2x16d + ti_p2x16d + 2)
let ib_p2x16c = -i(vcmc_p2x16c)
let ti_p2x16c = (1 - ib_p2x16c)/ib_p2x16c
let t_p2x16c = (ac1.tv_p2x16c*ti_p2x16c - 1)/(ac1.tv_p2x16c + ti_p2x16c + 2)
let ib_p1x2d = -i(vinjp_p1x2d) - i(vinjn_p1x2d)
let ti_p1x2d = (1 - ib_p1x2d)/ib_p1x2d
let t_p1x2d = (ac1.tv_p1x2d*ti_p1x2d - 1)/(ac1.tv_p1x2d + ti_p1x2d + 2)
let ib_p1x2c = -i(vcmc_p1x2c)
let ti_p1x2c = (1 - ib_p1x2c)/ib_p1x2c
let t_p1x2c = (ac1.tv_p1x2c*ti_p1x2c - 1)/(ac1.tv_p1x2c + ti_p1x2c + 2)
let ib_p1x16d = -i(vinjp_p1x16d) - i(vinjn_p1x16d)
let ti_p1x16d = (1 - ib_p1x16d)/ib_p1x16d
let t_p1x16d = (ac1.tv_p1x16d*ti_p1x16d - 1)/(ac1.tv_p1x16d + ti_p1x16d + 2)
let ib_p1x16c = -i(vcmc_p1x16c)
let ti_p1x16c = (1 - ib_p1x16c)/ib_p1x16c
let t_p1x16c = (ac1.tv_p1x16c*ti_p1x16c - 1)/(ac1.tv_p1x16c + ti_p1x16c + 2)
* ---- margin: the same code as benches/stabpga_check.sp
let pmw_d = 1e30
let pmw_c = 1e30
let nfail = 0
let lg = t_p2x2d
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: phi2 x2 differential: crossing $&fc Hz, margin $&pm deg"
    if pm < pmw_d
      let pmw_d = pm
    end
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: phi2 x2 differential loop: no unity crossing"
  let nfail = nfail + 1
end
let lg = t_p2x2c
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: phi2 x2 CMFB: crossing $&fc Hz, margin $&pm deg"
    if pm < pmw_c
      let pmw_c = pm
    end
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: phi2 x2 CMFB loop: no unity crossing"
  let nfail = nfail + 1
end
let lg = t_p2x16d
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: phi2 x16 differential: crossing $&fc Hz, margin $&pm deg"
    if pm < pmw_d
      let pmw_d = pm
    end
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: phi2 x16 differential loop: no unity crossing"
  let nfail = nfail + 1
end
let lg = t_p2x16c
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: phi2 x16 CMFB: crossing $&fc Hz, margin $&pm deg"
    if pm < pmw_c
      let pmw_c = pm
    end
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: phi2 x16 CMFB loop: no unity crossing"
  let nfail = nfail + 1
end
let lg = t_p1x2d
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: phi1 x2 differential: crossing $&fc Hz, margin $&pm deg"
    if pm < pmw_d
      let pmw_d = pm
    end
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: phi1 x2 differential loop: no unity crossing"
  let nfail = nfail + 1
end
let lg = t_p1x2c
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: phi1 x2 CMFB: crossing $&fc Hz, margin $&pm deg"
    if pm < pmw_c
      let pmw_c = pm
    end
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: phi1 x2 CMFB loop: no unity crossing"
  let nfail = nfail + 1
end
let lg = t_p1x16d
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: phi1 x16 differential: crossing $&fc Hz, margin $&pm deg"
    if pm < pmw_d
      let pmw_d = pm
    end
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: phi1 x16 differential loop: no unity crossing"
  let nfail = nfail + 1
end
let lg = t_p1x16c
let lgdb = db(lg)
let lgph = 180*ph(lg)/pi
let fc = -1
meas ac fc when lgdb=0 fall=1
if fc > 0
  let ph = -1e30
  meas ac ph find lgph at=fc
  let pm = 180 - abs(ph)
  if ph > -1e29
    echo "info: phi1 x16 CMFB: crossing $&fc Hz, margin $&pm deg"
    if pm < pmw_c
      let pmw_c = pm
    end
  else
    let nfail = nfail + 1
  end
else
  echo "ERROR: phi1 x16 CMFB loop: no unity crossing"
  let nfail = nfail + 1
end
if nfail > 0
  echo "ERROR: $&nfail loop(s) without a margin; no figure printed"
  quit 1
end
echo "pm_deg = $&pmw_d"
echo "cm_pm_deg = $&pmw_c"
.endc
.end
