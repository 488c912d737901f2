* stand-in string: eight plain 10 kOhm segments, each scaled by its own shift
.subckt NAME T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS
R1 T0 T1 {10k * (1 + SHIFT1)}
R2 T1 T2 {10k * (1 + SHIFT2)}
R3 T2 T3 {10k * (1 + SHIFT3)}
R4 T3 T4 {10k * (1 + SHIFT4)}
R5 T4 T5 {10k * (1 + SHIFT5)}
R6 T5 T6 {10k * (1 + SHIFT6)}
R7 T6 T7 {10k * (1 + SHIFT7)}
R8 T7 T8 {10k * (1 + SHIFT8)}
.ends
