* stand-in mim array of kit units: eight of 30 x 30 um against eight of WIDTH_B x 30 um
.subckt NAME A B C VSS
XA1 A C sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA2 A C sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA3 A C sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA4 A C sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA5 A C sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA6 A C sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA7 A C sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XA8 A C sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XB1 B C sky130_fd_pr__cap_mim_m3_1 W=WIDTH_B L=30
XB2 B C sky130_fd_pr__cap_mim_m3_1 W=WIDTH_B L=30
XB3 B C sky130_fd_pr__cap_mim_m3_1 W=WIDTH_B L=30
XB4 B C sky130_fd_pr__cap_mim_m3_1 W=WIDTH_B L=30
XB5 B C sky130_fd_pr__cap_mim_m3_1 W=WIDTH_B L=30
XB6 B C sky130_fd_pr__cap_mim_m3_1 W=WIDTH_B L=30
XB7 B C sky130_fd_pr__cap_mim_m3_1 W=WIDTH_B L=30
XB8 B C sky130_fd_pr__cap_mim_m3_1 W=WIDTH_B L=30
.ends
