* fathomreadout: the analog wiring of the top, every block but phasegen. Not a block and not a
* subcircuit: cells/readout.spice reads it into both of its subcircuits, readout (with
* phasegen) and readout_analog (the phase nets as ports), so that the two share one netlist of
* the wiring and keep the same instance names (xro.xctrl, xro.xint, ... in every deck).
*
* WE is the integrator's summing node INN itself (the DDA senses it by a gate). INP of the
* integrator OTA sits on the quiet VREFL pin net. VOUTP is the PGA OTA's OUTN and VOUTN its
* OUTP, so that V(VOUTP) - V(VOUTN) = +Iw * Tint / Cint * Cin / Cf for Iw flowing out of WE
* (doc/blocks.md): the bank's bottom-minus-top voltage rises by Iw*T/Cint, and the PGA gives
* -(Cin/Cf) times that change on its own OUTP - OUTN.
XBIAS IBIAS TEST VREFL VREFH VCM VCMR VREFR IB_INT IB_PGA IB_CTRL IB_REBUF VDD VSS bias
* the integrator's CMFB shares its Cs in CMBI, at the make, and refreshes it in CMAI (phasegen)
XINT VREFL WE OUTP OUTN TA TB TI VCM VCMR IB_INT ONA ONB ITN CMAI CMBI VDD VSS int_core
XBANK OUTP OUTN TA TB TP TN VCMR VREFR ONA ONB RSTA RSTB TAPA TAPB PRE R10U R1N VDD VSS int_banks
XINJ TI VREFR VREFH VREFL IR IBH IBL VDD VSS injector
* the PGA OTA's OUTP is the pin VOUTN, its OUTN the pin VOUTP
XPOTA XP XN VOUTN VOUTP VCM VCMR IB_PGA CMA CMB VDD VSS pga_ota
XPSC TP TN XP XN VOUTN VOUTP VCMR VREFR AZ REF GB1 GB2 GB3 VDD VSS pga_sc
* the WE sense is in the loop on every range: R10U selects its 46 kHz low-pass, R1N puts INN
* straight onto its gate (no low-pass)
XCTRL VSET REB WE VREFL CE IB_CTRL PEN R1N R10U VDD VSS ctrl_amp
XREB RE REB IB_REBUF PEN VDD VSS re_buf
* estimated wire loads between the blocks
Cw1 WE VSS 150f
Cw2 OUTP VSS 100f
Cw3 OUTN VSS 100f
Cw4 TP VSS 80f
Cw5 TN VSS 80f
Cw6 TA VSS 40f
Cw7 TB VSS 40f
Cw8 TI VSS 40f
Cw9 VOUTP VSS 200f
Cw10 VOUTN VSS 200f
Cw11 VCMR VSS 100f
Cw12 VREFR VSS 100f
Cw13 REB VSS 50f
Cw14 CE VSS 100f
