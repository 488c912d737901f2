* two-pole stand-in loop with a Tian probe
* the loop input b feeds an inverting gain and two RC poles; the driver side a has a
* 1 kOhm output resistance into the 100 kOhm input, so the loop gain is GAIN x 100/101
rin b 0 100k
egain x 0 b 0 -GAIN
rlow x y 1k
clow y 0 CLOW
ebuffer z 0 y 0 1
rhigh z w 1k
chigh w 0 CHIGH
eout u 0 w 0 1
rout u a 1k
vprobe b a dc 0 ac 1
iprobe 0 b dc 0 ac 0
