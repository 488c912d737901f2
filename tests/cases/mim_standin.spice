* stand-in mim array: one capacitor a group, with strays to the supply and between the top plates
.subckt NAME A B C VSS
Ca A C CAP_A
Cb B C CAP_B
Cab A B 2p
Cav A VSS 5p
Cbv B VSS 1p
Ccv C VSS 10p
.ends
