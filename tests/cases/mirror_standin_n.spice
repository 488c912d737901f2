* stand-in n mirror: a resistor as the diode and a current-controlled copy
.subckt NAME IN OUT VSS
Vsense IN mid 0
Rdiode mid VSS 20k
Fcopy OUT VSS Vsense GAIN
.ends
