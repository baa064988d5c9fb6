* cmgm loop probe: the cmgm bench's circuit at one common mode, in AC
*
* The gain network of the cmgm bench with Tian's probe at the INN gate.
* Prints the open-loop gain |v(out)/(v(inp) - v(inn))| at 100 kHz from the
* voltage injection and the loop gain |T| from both injections.
xdut vdd 0 inp inn out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 {level}
vreference reference 0 {2 * level - vdd / 2}
rfeedback out fb 1meg
rreturn fb reference 1meg
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}
vprobe inn fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
* Voltage injection
ac lin 1 100k 100k
let fb_voltage = v(fb)
let inn_voltage = v(inn)
let out_voltage = v(out)

* Current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 100k 100k
let forward = -i(vprobe)
let loop = -(ac1.fb_voltage * (1 - forward) + forward * ac1.inn_voltage) / (ac1.inn_voltage + forward)
let loop_gain = abs(loop)
let open_gain = abs(ac1.out_voltage / ac1.inn_voltage)
print loop_gain open_gain
.endc
.end
