* bb_buffer loop bench: loop gain of the unity-gain follower
*
* Breaks the follower between OUT and INN with Tian's probe: a series
* voltage source and a current source into OUT, each driven alone in its own
* AC run. Prints the loop gain at 1 Hz, the unity-gain frequency and the
* phase margin. The probe touches top-level nets only, so the bench runs
* unchanged on the extracted netlist.
xdut vdd 0 inp inn out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 {vdd/2}
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}

* Loop probe: v(inn) - v(out) is the injected voltage
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
* Voltage injection
ac dec 40 1 1g
let out_voltage = v(out)
let inn_voltage = v(inn)

* Current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* Return ratio from both runs
* With Tv = -v(out)/v(inn) of the first run and Ti = 1/i - 1, where i is the
* current from OUT to INN in the second, T = (Tv·Ti - 1)/(Tv + Ti + 2).
* Written over a common denominator, it needs no division by i, which the
* INN gate makes nearly zero.
let forward = -i(vprobe)
let loop = -(ac1.out_voltage * (1 - forward) + forward * ac1.inn_voltage) / (ac1.inn_voltage + forward)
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
