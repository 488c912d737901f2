* stand-in ldo for the load-step bench: VOUT is forced to the wave WAVE, which takes the bench's load current
.param nodeset_temp=27 nodeset_load=0
.subckt ldo VIN GND VOUT VSENSE
vforce VOUT GND pwl(WAVE)
rtop VSENSE vfb 1.3meg
rbottom vfb GND 1.25meg
rpull VIN vgate 1meg
rdown vgate GND 4meg
vref vref GND 1.227
rpretop VIN vpre 1meg
rprebottom vpre GND 2meg
.ends
