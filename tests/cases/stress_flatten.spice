* nested cells for the stress post's netlist reader
.include stress_flatten_cells.spice
.param supply=1.8
vsupply VDD 0 {supply}
vinput IN GND pulse(0 1.8 1u 1n 1n 1u 2u)
vbody SUB 0 0
x1 VDD IN OUT SUB top_cell
mtop OUT IN GND SUB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
