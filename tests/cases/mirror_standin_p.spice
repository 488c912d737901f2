* stand-in p mirror: a resistor as the diode and a current-controlled copy
.subckt NAME IN OUT VDD VSS
Vsense mid IN 0
Rdiode VDD mid 20k
Fcopy VDD OUT Vsense GAIN
.ends
