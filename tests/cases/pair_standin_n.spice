* stand-in n pair: two transconductors from the tail, a known offset in series with INP
.subckt NAME INP INN DP DN TAIL VSS
Voffset INP shifted OFFSET
Gplus DP TAIL shifted TAIL 100u
Gminus DN TAIL INN TAIL 100u
.ends
