BUDVIB board Schottky, forward points from 10 uA to 100 mA
.include $ROOT/benches/board.spice

ifwd 0 anode 10u
xfwd anode 0 schottky

* Every point lies on the 10 uA grid of the sweep. The sweep ends past 100 mA because rounding can
* leave its last step just short of the stop value.
.control
dc ifwd 10u 100.1m 10u
meas dc vd_10u_v find v(anode) at=10u
meas dc vd_20u_v find v(anode) at=20u
meas dc vd_50u_v find v(anode) at=50u
meas dc vd_100u_v find v(anode) at=100u
meas dc vd_200u_v find v(anode) at=200u
meas dc vd_500u_v find v(anode) at=500u
meas dc vd_1m_v find v(anode) at=1m
meas dc vd_2m_v find v(anode) at=2m
meas dc vd_5m_v find v(anode) at=5m
meas dc vd_10m_v find v(anode) at=10m
meas dc vd_20m_v find v(anode) at=20m
meas dc vd_50m_v find v(anode) at=50m
meas dc vd_100m_v find v(anode) at=100m
.endc

.end
