* isolated follower m2 on the kit's model alone: vpre at ss, -40 c, vin = 2.75 v, 40 ua, by width and length

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param wtot = 100 ltot = 2

vin vin 0 2.75
xm2 vin vin vpre vpre sky130_fd_pr__nfet_g5v0d10v5 l={ltot} w={wtot} nf=10
iload vpre 0 40u

.control
set num_threads=1
foreach l 2 1 0.5
  foreach w 100 200 400
    alterparam ltot = $l
    alterparam wtot = $w
    reset
    op
    echo "l = $l w = $w vpre = $&v(vpre)"
  end
end
.endc

.end
