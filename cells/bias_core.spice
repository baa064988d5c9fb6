* bias_core: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt bias_core N1 NS RN SU VABP VBP VCP VSW VSS
XMB1 X1 X1 VSS VSS sg13_lv_nmos w=4.2u l=4u ng=1 m=1
XMB2 X2 X1 NS VSS sg13_lv_nmos w=16.8u l=4u ng=4 m=1
XMS3 SU X1 VSS VSS sg13_lv_nmos w=4.2u l=4u ng=1 m=1
XMB1C N1 N1 X1 VSS sg13_lv_nmos w=4.2u l=4u ng=1 m=1
XMB2C VBP N1 X2 VSS sg13_lv_nmos w=16.8u l=4u ng=4 m=1
XMNR RN RN VSS VSS sg13_lv_nmos w=8.23u l=8u ng=1 m=1
XMSP VCP RN VSS VSS sg13_lv_nmos w=8.23u l=8u ng=1 m=1
XMSABP VABP RN VSS VSS sg13_lv_nmos w=8.23u l=8u ng=1 m=1
XMSSW VSW RN VSS VSS sg13_lv_nmos w=8.23u l=8u ng=1 m=1
XMS1 VBP SU VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=1
.ends bias_core
