* pnp_05v5 vbe shift for a 1.28 times emitter current at tt and 125 c

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125

.param ie = 2u
.param scale = 1.28

* base and collector grounded, emitter forced
inominal 0 enominal {ie}
iscaled 0 escaled {ie*scale}
xnominal 0 0 enominal sky130_fd_pr__pnp_05v5_W3p40L3p40
xscaled 0 0 escaled sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
op
let vbe_mv = v(enominal)*1e3
let dvbe_mv = (v(escaled)-v(enominal))*1e3
let hand_mv = 1.380649e-23*(125+273.15)/1.602176634e-19*ln(1.28)*1e3
echo "vbe_mv = $&vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "hand_mv = $&hand_mv"
.endc

.end
