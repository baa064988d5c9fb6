* startup_stack: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt startup_stack SU VDD VSS
XMS2_1 SU VSS MS2_S1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_2 MS2_S1 VSS MS2_S2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_3 MS2_S2 VSS MS2_S3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_4 MS2_S3 VSS MS2_S4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_5 MS2_S4 VSS MS2_S5 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_6 MS2_S5 VSS MS2_S6 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_7 MS2_S6 VSS MS2_S7 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_8 MS2_S7 VSS MS2_S8 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_9 MS2_S8 VSS MS2_S9 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_10 MS2_S9 VSS MS2_S10 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_11 MS2_S10 VSS MS2_S11 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_12 MS2_S11 VSS MS2_S12 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_13 MS2_S12 VSS MS2_S13 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_14 MS2_S13 VSS MS2_S14 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_15 MS2_S14 VSS MS2_S15 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_16 MS2_S15 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
.ends startup_stack
