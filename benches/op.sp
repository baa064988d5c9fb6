* bb_buffer op bench: unity-gain follower at mid-supply
*
* Prints the supply current, the core current, the systematic offset at
* mid-supply and at both ends of the pair hand-over, the VDS difference of the
* bottom mirror and of its cascodes' drains, the NMOS pair's share of the
* tail, and the saturation margin of the summing and output stacks.
* The probes name devices of the schematic netlist, inside their leaf cells.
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
let ib_na = @n.xdut.xbias_core.xmb1.nsg13_lv_nmos[ids] * 1e9
let vos_sys_mv = (v(out) - v(inp)) * 1e3
let vds_mn3_mn4_mv = (v(xdut.bl) - v(xdut.br)) * 1e3
let cascode_drains_mv = (v(xdut.d5) - v(xdut.b)) * 1e3
let nmos_share = @n.xdut.xcurrent_switch.xmpsw.nsg13_lv_pmos[ids] / @n.xdut.xunit_sources.xmpt.nsg13_lv_pmos[ids]
print iq_ua ib_na vos_sys_mv vds_mn3_mn4_mv cascode_drains_mv nmos_share

* Saturation margin |VDS| - |VDSsat| of each stack device, in mV
let sat_mp3_mv = (abs(@n.xdut.xunit_sources.xmp3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xunit_sources.xmp3.nsg13_lv_pmos[vdss])) * 1e3
let sat_mp4_mv = (abs(@n.xdut.xunit_sources.xmp4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xunit_sources.xmp4.nsg13_lv_pmos[vdss])) * 1e3
let sat_mp5_mv = (abs(@n.xdut.xpmos_cascodes.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpmos_cascodes.xmp5.nsg13_lv_pmos[vdss])) * 1e3
let sat_mp6_mv = (abs(@n.xdut.xpmos_cascodes.xmp6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpmos_cascodes.xmp6.nsg13_lv_pmos[vdss])) * 1e3
let sat_mn5_mv = (abs(@n.xdut.xsumming_mirror.xmn5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsumming_mirror.xmn5.nsg13_lv_nmos[vdss])) * 1e3
let sat_mn6_mv = (abs(@n.xdut.xsumming_mirror.xmn6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsumming_mirror.xmn6.nsg13_lv_nmos[vdss])) * 1e3
let sat_mpout_mv = (abs(@n.xdut.xoutput_stage.xmpout.nsg13_lv_pmos[vds]) - abs(@n.xdut.xoutput_stage.xmpout.nsg13_lv_pmos[vdss])) * 1e3
let sat_mnout_mv = (abs(@n.xdut.xoutput_stage.xmnout.nsg13_lv_nmos[vds]) - abs(@n.xdut.xoutput_stage.xmnout.nsg13_lv_nmos[vdss])) * 1e3
let sat_min_mv = sat_mp3_mv
foreach device sat_mp4_mv sat_mp5_mv sat_mp6_mv sat_mn5_mv sat_mn6_mv sat_mpout_mv sat_mnout_mv
  if $device < sat_min_mv
    let sat_min_mv = $device
  end
end
print sat_mp3_mv sat_mp4_mv sat_mp5_mv sat_mp6_mv sat_mn5_mv sat_mn6_mv sat_mpout_mv sat_mnout_mv sat_min_mv

* Hand-over: the switch's share of the tail over a common-mode sweep
save all @n.xdut.xcurrent_switch.xmpsw.nsg13_lv_pmos[ids] @n.xdut.xunit_sources.xmpt.nsg13_lv_pmos[ids]
dc vinp 0.2 1.0 0.002
let share = @n.xdut.xcurrent_switch.xmpsw.nsg13_lv_pmos[ids] / @n.xdut.xunit_sources.xmpt.nsg13_lv_pmos[ids]
let offset = (v(out) - v(inp)) * 1e3
meas dc cm_start_v when share = 0.1 cross = 1
meas dc cm_end_v when share = 0.9 cross = 1
meas dc cm_switch_v when share = 0.5 cross = 1
meas dc vos_start_mv find offset when share = 0.1 cross = 1
meas dc vos_end_mv find offset when share = 0.9 cross = 1
.endc
.end
