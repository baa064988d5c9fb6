* bb_buffer swing bench: output swing in an inverting gain of -1
*
* Holds INP at mid-supply and feeds INN from the input and from OUT through
* 1 Mohm each. The input sweeps 0.3 V past each rail, so the output is
* driven against both. Prints how far the highest output stays under VDD
* and the lowest above VSS, with the load to mid-supply.
xdut vdd 0 inp inn out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 {vdd/2}
vin in 0 {vdd/2}
rin in inn 1meg
rfeedback out inn 1meg
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}

.control
dc vin -0.3 1.5 0.01
let high_headroom_mv = vecmin(v(vdd) - v(out)) * 1e3
let low_headroom_mv = vecmin(v(out)) * 1e3
print high_headroom_mv
print low_headroom_mv
.endc
.end
