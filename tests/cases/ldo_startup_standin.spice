* stand-in ldo for the start-up bench: VOUT follows the wave WAVE through 2 Ohm, and a kit pfet_g5v0d10v5
* of the injector's size in x1.xbandgap.xminject carries INJECT_A once the input is up
.subckt ldo VIN GND VOUT VSENSE
vforce vsource GND pwl(WAVE)
rsource vsource VOUT 2
epre vpre GND VIN GND 0.7
rpull VIN vgate 1meg
rdown vgate GND 4meg
rrefs vref vrefs 1meg
crefs vrefs GND 1p
xbandgap vpre GND vref standin_core
.ends

.subckt standin_core VPRE GND VREF
* the sink starts at 200 us, after the input ramp, so the diode-connected device is never starved
xminject VREF VREF VPRE VPRE sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
isink VREF GND pwl(0 0 200u 0 300u INJECT_A)
.ends
