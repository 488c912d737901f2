* thin-oxide stress stand-in, with resistors in place of the kit's nfet_01v8
vdrain d 0 pwl(0 0 2u DRAIN_PEAK 4u 0.3 20u 0.3)
vgate g GND pwl(0 0 2u GATE_DIP 4u 0.3 20u 0.3)
vside s 0 pulse(0 SIDE_PEAK 12u 1u 1u 2u 40u)
x1 d g s GND pair

.subckt pair drain gate side ground
xma drain gate ground ground sky130_fd_pr__nfet_01v8 w=1 l=0.15
vshift inner drain 0.1
xmb inner side ground ground sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
rdrain d s 1meg
rgate g s 1meg
rbody b s 1meg
.ends

.control
SETUP_LINES
tran 0.1u 20u
write stress.raw
CHECK_LINES
.endc
.end
