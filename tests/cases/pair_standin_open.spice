* stand-in n pair whose DP drain is left open
.subckt NAME INP INN DP DN TAIL VSS
Gminus DN TAIL INN TAIL 100u
.ends
