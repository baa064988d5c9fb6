* input_quad_p: input pair of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on VDD and are not part of this schematic.
.subckt input_quad_p INP INN DP DN TAIL VDD
XMP1 DP INP TAIL VDD sg13_lv_pmos w=25u l=1u ng=4 m=1
XMP2 DN INN TAIL VDD sg13_lv_pmos w=25u l=1u ng=4 m=1
.ends input_quad_p
