* stand-in n mirror whose output is left open
.subckt NAME IN OUT VSS
Rdiode IN VSS 20k
.ends
