BUDVIB board Schottky, forward drop and reverse leakage at the range's output
.include $ROOT/benches/board.spice
.param vset=9

* FORWARD
ifwd 0 anode 10m
xfwd anode 0 schottky

* REVERSE
vrev cathode 0 {vset}
xrev 0 cathode schottky

.control
dc ifwd 5m 55m 5m
meas dc vd_10m_v find v(anode) at=10m
meas dc vd_50m_v find v(anode) at=50m

op
let ileak_ua = -i(vrev)*1e6
let vleak_v = v(cathode)
echo "ileak_ua = $&ileak_ua"
echo "vleak_v = $&vleak_v"
.endc

.end
