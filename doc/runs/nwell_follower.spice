* nwell_ring follower m2: vpre with its gate at vin, current drawn out of the source

vin vin 0 2.8
vss vss 0 0
xdut vin vin vpre vss nwell_ring
iload vpre 0 40u

.control
set num_threads=1
op
echo "vpre_40ua_v = $&v(vpre)"
alter iload dc=20u
op
echo "vpre_20ua_v = $&v(vpre)"
alter vin dc=2.75
alter iload dc=40u
op
echo "vpre_2v75_40ua_v = $&v(vpre)"
.endc

.end
