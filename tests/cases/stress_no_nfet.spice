* cells without a thin-oxide nfet, for the stress post
vsupply vdd 0 3.3
x1 vdd out 0 thick_cell
.subckt thick_cell supply y ground
XMN1 y supply ground ground sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 mult=1 m=1
XMP1 y ground supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
.end
