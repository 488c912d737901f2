* stand-in string whose fourth segment is open
.subckt NAME T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS
R1 T0 T1 10k
R2 T1 T2 10k
R3 T2 T3 10k
R5 T4 T5 10k
R6 T5 T6 10k
R7 T6 T7 10k
R8 T7 T8 10k
.ends
