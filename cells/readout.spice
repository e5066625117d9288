* fathomreadout: readout, the analog top. Wires the blocks; not a listed cell (the decks
* .include it, and signoff supplies the leaf cells).
*
* Two subcircuits on one netlist of the analog wiring (cells/readout_analog.inc, read into
* both; the instance names inside are the same in both, xro.xctrl and so on):
*   readout         the macro's analog top: phasegen and the analog blocks. The sequencer's
*                   levels (*_L) enter from the logic; CLK is the bench clock pin.
*   readout_analog  the analog blocks alone, phasegen's outputs (the phase nets) as ports, for
*                   DC decks that give them as levels (pstat: the park).
* phasegen is the last instance of readout: the kit's mismatch draws follow the device order,
* so the analog blocks draw the same sample in both subcircuits, and a change of phasegen's
* device count moves no analog block's draw.
.subckt readout WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN CLK
+ ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L VDD VSS
.include readout_analog.inc
XPG CLK ONA_L ONB_L PARK_L INJ_L R10U_L R1N_L GB1_L GB2_L GB3_L TEST_L
+ ONA ONB RSTA RSTB TAPA TAPB PRE AZ REF CMA CMB CMAI CMBI ITN IR IBH IBL R10U R1N GB1 GB2 GB3 TEST PEN
+ VDD VSS phasegen
.ends readout

.subckt readout_analog WE RE CE VSET VREFL VREFH IBIAS VOUTP VOUTN
+ ONA ONB RSTA RSTB TAPA TAPB PRE AZ REF CMA CMB CMAI CMBI ITN IR IBH IBL R10U R1N GB1 GB2 GB3 TEST PEN
+ VDD VSS
.include readout_analog.inc
.ends readout_analog
