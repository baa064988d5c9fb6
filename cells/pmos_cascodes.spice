* pmos_cascodes: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt pmos_cascodes A FL RP TL TR VCP VDD
XMP5 FL VCP TL VDD sg13_lv_pmos w=14.46u l=2u ng=3 m=1
XMP6 A VCP TR VDD sg13_lv_pmos w=14.46u l=2u ng=3 m=1
XMPR RP RP VDD VDD sg13_lv_pmos w=4.82u l=2u ng=1 m=1
.ends pmos_cascodes
