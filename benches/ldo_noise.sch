v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 -100 0 0 {name=Vin value="dc \{vdd\} ac 1"}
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
C {devices/isource.sym} 500 -70 0 0 {name=Iload value="1m"}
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
optran 1 1 1 0 1 0
* a false solution of the kit's res_xhigh_po puts a string node far outside the rails; such an op is
* tried again with node damping, and voids the run if it stays there. The check reads only the nets
* that the top cell labels, which an extracted netlist keeps under a layout fault too
alias rails let sane = (v(vout) gt -0.5) and (v(vout) lt v(vin) + 0.5) and (v(x1.vfb) gt -0.5) and (v(x1.vfb) lt v(vin) + 0.5) and (v(x1.vgate) gt -0.5) and (v(x1.vgate) lt v(vin) + 0.5) and (v(x1.vref) gt -0.5) and (v(x1.vref) lt v(vin) + 0.5) and (v(x1.vpre) gt -0.5) and (v(x1.vpre) lt v(vin) + 0.5)
alterparam nodeset_temp = $temp
alterparam nodeset_load = 1m
reset
alter iload dc = 1m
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
noise v(vout) vin dec 20 10 100k
setplot noise2
let noise_uv = 1e6 * onoise_total
echo \\"noise_uv = $&noise_uv\\"
.endc
"}
