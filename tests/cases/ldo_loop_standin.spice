* ldo stand-in with a loop gain of two poles and one zero, for the loop bench
* the pass stage is a transconductance into VOUT, so the bench's Cout sets the low pole
* and its ESR the zero; the error gain's RC sets the high pole
.subckt ldo VIN GND VOUT VSENSE
rtop VSENSE vfb DIVIDER_R
rbottom vfb GND DIVIDER_R
xbandgap vref GND bandgap
eerror amp GND vref vfb ERROR_GAIN
rpole amp vgate POLE_R
cpole vgate GND POLE_C
gpass VIN VOUT vgate GND PASS_GM
rout VOUT GND OUTPUT_R
rpretop VIN vpre 1meg
rprebottom vpre GND 2meg
.ends

.subckt bandgap vref gnd
vreference vref gnd 1.25
.ends
