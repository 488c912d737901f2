* softstart comparator alone on its designed 500 nA tail: the share of MDETECTB's channel current and the
* pair's drain-to-body current with equal inputs, and VFB over VREFS in percent where DOWN reaches 0.6 V

vin vin 0 3.3
vref vref 0 1.2279
vfb vfb 0 1.2279
vout vout 0 2.5
itail vin detect 500n
xsoftstart vref vfb detect 0 vrefs vout softstart

.control
set numdgt=7
op
let a = @m.xsoftstart.xmdetecta.msky130_fd_pr__pfet_g5v0d10v5[id]
let b = @m.xsoftstart.xmdetectb.msky130_fd_pr__pfet_g5v0d10v5[id]
let share_b = b / (a + b)
let isub_na = 1e9 * (@m.xsoftstart.xmdetecta.msky130_fd_pr__pfet_g5v0d10v5[isub] + @m.xsoftstart.xmdetectb.msky130_fd_pr__pfet_g5v0d10v5[isub])
echo "share_b = $&share_b"
echo "isub_na = $&isub_na"
dc vfb 1.2079 1.3279 0.2m
meas dc trip_v when v(xsoftstart.down)=0.6 rise=1
let trip_pct = 100 * (trip_v - 1.2279) / 1.2279
echo "trip_pct = $&trip_pct"
.endc

.end
