* output_stage: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt output_stage A B N2 OUT P1 VDD VSS
XMPOUT OUT A VDD VDD sg13_lv_pmos w=5.58u l=1u ng=18 m=1
XMPOR P1 P1 VDD VDD sg13_lv_pmos w=0.31u l=1u ng=1 m=1
XMNOUT OUT B VSS VSS sg13_lv_nmos w=1.89u l=3u ng=9 m=1
XMNOR_1 N2 N2 MNOR_S1 VSS sg13_lv_nmos w=0.21u l=3u ng=1 m=1
XMNOR_2 MNOR_S1 N2 VSS VSS sg13_lv_nmos w=0.21u l=3u ng=1 m=1
.ends output_stage
