* bb_buffer loop broken at the INN gate by an inductor and a capacitor
*
* The inductor closes the follower at DC, and the capacitor drives INN alone
* at every frequency of the sweep. Prints the figures of the loop bench.
xdut vdd 0 inp inn out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 {vdd/2}
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}
lbreak out inn 1e9
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

.control
ac dec 40 1 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac gain_db find loop_db at = 1
meas ac gbw_hz when loop_db = 0 cross = 1
meas ac loop_deg_at_gbw find loop_deg at = gbw_hz
let gbw_mhz = gbw_hz / 1e6
let pm_deg = 180 + loop_deg_at_gbw
print gbw_mhz
print pm_deg
.endc
.end
