* nwell_ring follower m2 on its schematic: gm/id at 40 ua against the step of vpre from 40 to 20 ua

vin vin 0 2.8
vss vss 0 0
xdut vin vin vpre vss nwell_ring
iload vpre 0 40u

.control
set num_threads=1
op
let vth = @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth]
let gm = @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id = @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
let vgs = v(vin) - v(vpre)
let gm_over_id = gm / id
let vpre_40 = v(vpre)
* halving the current lowers vgs by about ln 2 over gm/id near weak inversion
let step_hand_mv = 1000 * ln(2) / gm_over_id
echo "vgs_v = $&vgs"
echo "vth_v = $&vth"
echo "gm_over_id = $&gm_over_id"
echo "vpre_40ua_v = $&vpre_40"
echo "step_hand_mv = $&step_hand_mv"
alter iload dc=20u
op
let step_mv = 1000 * (v(vpre) - op1.vpre_40)
echo "step_mv = $&step_mv"
.endc

.end
