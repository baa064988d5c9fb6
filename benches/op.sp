* bb_buffer op bench: unity-gain follower at mid-supply
*
* Prints the supply current, the voltage across RB, the systematic offset at
* mid-supply and the VDS difference of the bottom mirror and of its
* cascodes' drains. Every probe is a net or a supply current, so the bench
* runs unchanged on the extracted netlist, where signoff renumbers the
* devices. troic's own op check reads the device figures on the schematic.
xdut vdd 0 inp out out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 {vdd/2}
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}

.control
* Operating point at mid-supply
op
let iq_ua = -i(vdd) * 1e6
let vns_mv = v(xdut.ns) * 1e3
let vos_sys_mv = (v(out) - v(inp)) * 1e3
let vds_mn3_mn4_mv = (v(xdut.bl) - v(xdut.br)) * 1e3
let cascode_drains_mv = (v(xdut.d5) - v(xdut.b)) * 1e3
print iq_ua vns_mv vos_sys_mv vds_mn3_mn4_mv cascode_drains_mv
.endc
.end
