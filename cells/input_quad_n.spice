* input_quad_n: input pair of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on VSS and are not part of this schematic.
.subckt input_quad_n INP INN DP DN TAIL VSS
XMN1 DP INP TAIL VSS sg13_lv_nmos w=12.5u l=2u ng=4 m=1
XMN2 DN INN TAIL VSS sg13_lv_nmos w=12.5u l=2u ng=4 m=1
.ends input_quad_n
