* stand-in pnp array: the kit's devices, with the unit's emitter raised by gain times the pair's own delta vbe
.subckt NAME E1 E8 B VSS
Eshift E1 unit unit E8 GAIN
XQ1 VSS B unit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 VSS B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 VSS B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 VSS B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 VSS B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 VSS B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ9 VSS B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
