* input_quad_n: NMOS input pair of bb_buffer, schematic for LVS
* MN1 takes INP and drives DP, MN2 takes INN and drives DN. The layout splits
* each device into four fingers in a common-centroid quad. Its dummies have
* every terminal on VSS and are not part of this schematic.
.subckt input_quad_n INP INN DP DN TAIL VSS
XMN1 DP INP TAIL VSS sg13_lv_nmos w=12.5u l=2u ng=4 m=1
XMN2 DN INN TAIL VSS sg13_lv_nmos w=12.5u l=2u ng=4 m=1
.ends input_quad_n
