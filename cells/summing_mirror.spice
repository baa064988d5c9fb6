* summing_mirror: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt summing_mirror B BL BR D5 VCN VSS
XMN3 BL D5 VSS VSS sg13_lv_nmos w=1.79u l=10u ng=1 m=1
XMN4 BR D5 VSS VSS sg13_lv_nmos w=1.79u l=10u ng=1 m=1
XMN5 D5 VCN BL VSS sg13_lv_nmos w=24.69u l=8u ng=3 m=1
XMN6 B VCN BR VSS sg13_lv_nmos w=24.69u l=8u ng=3 m=1
.ends summing_mirror
