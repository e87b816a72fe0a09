* sassafras-biquad: filter top

.subckt biquad VDD VSS INP INN OUTP OUTN VCM IREF RANGE PD T4 T3 T2 T1 T0
xcore VDD VSS INP INN OUTP OUTN VCM IREF RANGE PD T4 T3 T2 T1 T0 cm1 cm1 cm2 cm2 biquad_core
.ends biquad
