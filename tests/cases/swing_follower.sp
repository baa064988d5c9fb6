* bb_buffer follower with its input at a rail, for the swing test
*
* Loads OUT as the swing bench does at its extremes: the load to mid-supply
* and 2 Mohm to the overdriven input 0.3 V past the other rail. Prints the
* headroom to the rail that the input is at.
xdut vdd 0 inp out out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 {vdd}
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}
rnetwork out far 2meg
vfar far 0 -0.3

.control
op
let follower_high_mv = (v(vdd) - v(out)) * 1e3
print follower_high_mv
alter vinp 0
let far_voltage = v(vdd) + 0.3
alter vfar $&far_voltage
op
let follower_low_mv = v(out) * 1e3
print follower_low_mv
.endc
.end
