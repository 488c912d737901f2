* stand-in pnp array: ideal junctions of one emission coefficient, one for the unit and eight for the others
.subckt NAME E1 E8 B VSS
D1 E1 B junction
D2 E8 B junction
D3 E8 B junction
D4 E8 B junction
D5 E8 B junction
D6 E8 B junction
D7 E8 B junction
D8 E8 B junction
D9 E8 B junction
.model junction d is=1e-18 n=EMISSION
.ends
