v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -200 -120 -200 -100 {lab=T8}
N 80 140 80 180 {lab=GND}
N -200 100 -200 120 {lab=T0}
C {devices/isource.sym} -200 -150 0 0 {name=Idrive value=5u}
C {devices/gnd.sym} -200 -180 2 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l2 lab=T8}
C {devices/ammeter.sym} -200 150 0 0 {name=Vreturn}
C {devices/lab_pin.sym} -200 100 0 0 {name=l3 lab=T0}
C {devices/gnd.sym} -200 180 0 0 {name=l4 lab=GND}
C {resistor_string/resistor_string.sym} 80 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l5 lab=T0}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l6 lab=T1}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l7 lab=T2}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l8 lab=T3}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l9 lab=T4}
C {devices/lab_pin.sym} 0 0 0 0 {name=l10 lab=T5}
C {devices/lab_pin.sym} 0 20 0 0 {name=l11 lab=T6}
C {devices/lab_pin.sym} 0 40 0 0 {name=l12 lab=T7}
C {devices/lab_pin.sym} 0 60 0 0 {name=l13 lab=T8}
C {devices/gnd.sym} 80 180 0 0 {name=l14 lab=GND}
C {devices/code_shown.sym} -320 260 0 0 {name=MEASURE only_toplevel=true
value="
* 5 uA is the LDO feedback string's current, so each segment carries the 45 mV
* that it carries in use. T0 and the substrate sit at ground, so the string spans
* 0.36 V and the model's substrate term moves the end segments by only 0.008 %.
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
.control
op
let segment = vector(8)
let segment[0] = v(t1) - v(t0)
let segment[1] = v(t2) - v(t1)
let segment[2] = v(t3) - v(t2)
let segment[3] = v(t4) - v(t3)
let segment[4] = v(t5) - v(t4)
let segment[5] = v(t6) - v(t5)
let segment[6] = v(t7) - v(t6)
let segment[7] = v(t8) - v(t7)
let deviation = 100 * (segment / mean(segment) - 1)
let ratio_error_pct = 0
let index = 0
while index < 8
  if abs(deviation[index]) > abs(ratio_error_pct)
    let ratio_error_pct = deviation[index]
  end
  let index = index + 1
end
* equal segments read no ratio error at any value, 0 Ohm included, so a mean segment
* more than 50 % from the drawn 9091 Ohm voids the run (the corners move it by 15 %)
let mean_mv = 1000 * mean(segment)
let drawn_mv = 1000 * 9091 * i(vreturn)
if abs(mean_mv - drawn_mv) > 0.5 * drawn_mv
  echo \\"Error: mean segment drop $&mean_mv mV is more than 50 % from the drawn $&drawn_mv mV\\"
else
  echo \\"ratio_error_pct = $&ratio_error_pct\\"
end
let kohm = segment / i(vreturn) / 1000
print kohm
.endc
"}
C {sky130_fd_pr/corner.sym} -320 60 0 0 {name=CORNER only_toplevel=true corner=tt}
