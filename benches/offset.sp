* bb_buffer offset bench: input offset of the unity-gain follower
*
* Holds INP at mid-supply with OUT fed back to INN and prints the input
* offset. signoff runs it once for each mismatch sample.
xdut vdd 0 inp out out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 {vdd/2}
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}

.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc
.end
