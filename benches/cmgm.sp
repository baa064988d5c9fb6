* bb_buffer cmgm bench: input-stage transconductance over the common mode
*
* Steps INP from VSS to VDD in 25 mV while OUT stays at mid-supply: OUT
* feeds INN through 1 Mohm, and INN returns through 1 Mohm to a source at
* 2·VCM - VDD/2 that also carries a 20 mV sine at 100 kHz. Each step rises
* smoothly in 5 us and then holds for one period. The post script takes the
* open-loop gain at 100 kHz, v(out) over v(inp) - v(inn), from the held
* period of each step. There the loop falls at 20 dB a decade, so the gain
* times the frequency follows the input stage's effective transconductance.
*
* One transient carries all 49 steps. Every AC analysis solves its
* operating point afresh, which takes seconds on the extracted netlist.
.param step = 25m
.param rise = 5u
.param dwell = 15u
.param frequency = 100k
.param amplitude = 20m
.func smooth(x) {x * x * (3 - 2 * x)}
.func level(t) {max(floor(t / dwell) - 1 + smooth(min((t - floor(t / dwell) * dwell) / rise, 1)), 0)}
xdut vdd 0 inp inn out bb_buffer
vdd vdd 0 {vdd}
binp inp 0 v = {step} * level(time)
rfeedback out inn 1meg
rreturn inn reference 1meg
breference reference 0 v = 2 * v(inp) - {vdd / 2} + {amplitude} * sin(2 * pi * {frequency} * time)
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}

.control
* Transient of every step, one period after the last
tran 0.5u 750u 0 0.5u
let error = v(inp) - v(inn)
let output = v(out) - v(mid)
linearize error output
wrdata cmgm.txt error output
.endc
.end
