* ldo branch currents at no load, the dc bench's operating point with every copy's current printed

vin vin 0 {vdd}
x1 vin 0 vout vout ldo
cout vout esr 1u
resr esr 0 10m
iload vout 0 0

.option itl1=500 reltol=1e-4
.control
set numdgt=7
optran 1 1 1 0 1 0
alterparam nodeset_temp = $temp
reset
op
let reference_na = 1e9 * @m.x1.xbias.xmpref.msky130_fd_pr__pfet_g5v0d10v5[id]
let shift_na = 1e9 * @m.x1.xbias.xmpshift.msky130_fd_pr__pfet_g5v0d10v5[id]
let tail_na = 1e9 * @m.x1.xbias.xmptail.msky130_fd_pr__pfet_g5v0d10v5[id]
let clamp_na = 1e9 * @m.x1.xbias.xmpclamp.msky130_fd_pr__pfet_g5v0d10v5[id]
let return_na = 1e9 * @m.x1.xbias.xmpreturn.msky130_fd_pr__pfet_g5v0d10v5[id]
let nref_na = 1e9 * @m.x1.xbias.xmnref.msky130_fd_pr__nfet_g5v0d10v5[id]
let sink_na = 1e9 * @m.x1.xbias.xmntail.msky130_fd_pr__nfet_g5v0d10v5[id]
let hold_na = 1e9 * @m.x1.xbias.xmnhold.msky130_fd_pr__nfet_g5v0d10v5[id]
let pull_na = 1e9 * @m.x1.xbias.xmnpull.msky130_fd_pr__nfet_g5v0d10v5[id]
let pull_up_na = 1e9 * @m.x1.xerror_amp.xmpullup.msky130_fd_pr__pfet_g5v0d10v5[id]
let detect_na = 1e9 * @m.x1.xbias.xmpdetect.msky130_fd_pr__pfet_g5v0d10v5[id]
let detect_a_na = 1e9 * @m.x1.xsoftstart.xmdetecta.msky130_fd_pr__pfet_g5v0d10v5[id]
let detect_b_na = 1e9 * @m.x1.xsoftstart.xmdetectb.msky130_fd_pr__pfet_g5v0d10v5[id]
let pull_down_pa = 1e12 * @m.x1.xsoftstart.xmpulldown.msky130_fd_pr__nfet_g5v0d10v5[id]
let return_isub_na = 1e9 * @m.x1.xbias.xmpreturn.msky130_fd_pr__pfet_g5v0d10v5[isub]
let x_v = v(x1.xbias.x)
let vref_v = v(x1.vref)
let iq_ua = -1e6 * i(vin)
echo "reference_na = $&reference_na"
echo "shift_na = $&shift_na"
echo "tail_na = $&tail_na"
echo "clamp_na = $&clamp_na"
echo "return_na = $&return_na"
echo "nref_na = $&nref_na"
echo "sink_na = $&sink_na"
echo "hold_na = $&hold_na"
echo "pull_na = $&pull_na"
echo "pull_up_na = $&pull_up_na"
echo "detect_na = $&detect_na"
echo "detect_a_na = $&detect_a_na"
echo "detect_b_na = $&detect_b_na"
echo "pull_down_pa = $&pull_down_pa"
echo "return_isub_na = $&return_isub_na"
echo "x_v = $&x_v"
echo "vref_v = $&vref_v"
echo "iq_ua = $&iq_ua"
.endc

.end
