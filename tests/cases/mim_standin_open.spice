* stand-in mim array whose group A top plate is left open
.subckt NAME A B C VSS
Cb B C CAP_B
Cbv B VSS 1p
.ends
