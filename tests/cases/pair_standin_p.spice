* stand-in p pair: two transconductors from the tail, a known offset in series with INP
.subckt NAME INP INN DP DN TAIL VDD VSS
Voffset INP shifted OFFSET
Gplus TAIL DP TAIL shifted 100u
Gminus TAIL DN TAIL INN 100u
.ends
