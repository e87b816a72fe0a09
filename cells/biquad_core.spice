* sassafras-biquad: filter core, CMFB loops brought out

.subckt biquad_core VDD VSS INP INN OUTP OUTN VCM IREF RANGE PD T4 T3 T2 T1 T0 CMO1 CMI1 CMO2 CMI2

* static pins
xctrl VDD VSS PD RANGE T4 T3 T2 T1 T0 pdb rangeb t4b t3b t2b t1b t0b ctrl

* bias
xbias VDD VSS IREF ib1 ib2 ib3 ib4 PD pdb RANGE rangeb T4 T3 T2 T1 T0 t4b t3b t2b t1b t0b bias

* switched-plate level
xplate VDD VSS PD pdb plate_level plate_gate plate_bias

* integrators
xgm1 VDD VSS INP INN n1p n1n VCM ib1 CMO1 CMI1 PD pdb gm_cell     $ input to node 1
xgm2 VDD VSS n1p n1n OUTP OUTN VCM ib2 CMO2 CMI2 PD pdb gm_cell   $ node 1 to node 2 (the output)
xgm3 VDD VSS OUTP OUTN n1n n1p VCM ib3 CMO1 CMI1 PD pdb gm_cell   $ feedback, outputs crossed
xgm4 VDD VSS n1p n1n n1n n1p VCM ib4 CMO1 CMI1 PD pdb gm_cell     $ damping, outputs crossed

* range banks
xbank1 n1p n1n RANGE t4b t3b t2b t1b t0b plate_level plate_gate VSS cap_bank1  $ 0.085 pF fixed, set for Q on the extracted filter, 5 x 0.64 pF range units and 31 trim units of 67 fF a side
xbank2 OUTP OUTN RANGE t4b t3b t2b t1b t0b plate_level plate_gate VSS cap_bank2  $ 9 fF fixed, the least MIM, 5 x 1.21 pF range units and 31 trim units of 125 fF a side

* the top's own wiring
xwires n1p n1n OUTP OUTN VSS wires

.ends biquad_core
