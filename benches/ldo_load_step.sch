v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 -100 0 0 {name=Vin value="\{vdd\}"}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l1 lab=VIN}
C {devices/gnd.sym} -400 -70 0 0 {name=l2 lab=GND}
C {ldo/ldo.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 lab=VIN}
C {devices/gnd.sym} -100 0 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l5 lab=VOUT}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 lab=VOUT}
C {devices/capa.sym} 300 -70 0 0 {name=Cout value=1u}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l8 lab=ESR}
C {devices/res.sym} 300 10 0 0 {name=Resr value=10m}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l9 lab=ESR}
C {devices/gnd.sym} 300 40 0 0 {name=l10 lab=GND}
C {devices/isource.sym} 500 -70 0 0 {name=Iload value="pwl(0 0.1m 20u 0.1m 21u 10m 120u 10m 121u 0.1m 320u 0.1m 321u 10m)"}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l11 lab=VOUT}
C {devices/gnd.sym} 500 -40 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/corner.sym} -400 250 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} -400 400 0 0 {name=MEASURE only_toplevel=true
value="
* default for a run by hand; each corner sets its own vdd after this line
.param vdd=3.3
.option itl1=500 reltol=1e-4
.control
set numdgt=7
* a failed op must void the run, not end on a short transient
optran 1 1 1 0 1 0
* a false solution of the kit's res_xhigh_po puts a string node far outside the rails; such an op is
* tried again with node damping, and voids the run if it stays there. The check reads only the nets
* that the top cell labels, which an extracted netlist keeps under a layout fault too
alias rails let sane = (v(vout) gt -0.5) and (v(vout) lt v(vin) + 0.5) and (v(x1.vfb) gt -0.5) and (v(x1.vfb) lt v(vin) + 0.5) and (v(x1.vgate) gt -0.5) and (v(x1.vgate) lt v(vin) + 0.5) and (v(x1.vref) gt -0.5) and (v(x1.vref) lt v(vin) + 0.5) and (v(x1.vpre) gt -0.5) and (v(x1.vpre) lt v(vin) + 0.5)
alterparam nodeset_temp = $temp
alterparam nodeset_load = 0.1m
reset
op
rails
if sane = 0
  option nodedamping=1
  op
  rails
end
if sane = 0
  echo \\"Error: the operating point has a node outside the rails\\"
end
* the transient starts from that operating point at 0.1 mA; the edges are 1 us
save v(vout) v(x1.vgate)
set wr_singlescale
set wr_vecnames
tran 0.2u 420u 0 0.2u
meas tran before_first_v find v(vout) at=20u
meas tran low_first_v min v(vout) from=20u to=120u
meas tran high_release_v max v(vout) from=120u to=320u
meas tran before_last_v find v(vout) at=320u
meas tran low_last_v min v(vout) from=320u to=420u
if abs(before_first_v - 2.5) > 0.1
  echo \\"Error: the output is not in regulation before the first step\\"
end
let dip_first_mv = 1000 * (before_first_v - low_first_v)
let dip_last_mv = 1000 * (before_last_v - low_last_v)
let rise_mv = 1000 * (high_release_v - before_first_v)
let undershoot_mv = dip_first_mv
if dip_last_mv > dip_first_mv
  let undershoot_mv = dip_last_mv
end
echo \\"dip_first_mv = $&dip_first_mv\\"
echo \\"dip_last_mv = $&dip_last_mv\\"
echo \\"rise_mv = $&rise_mv\\"
echo \\"undershoot_mv = $&undershoot_mv\\"
wrdata load_step.data v(vout) v(x1.vgate)
.endc
"}
