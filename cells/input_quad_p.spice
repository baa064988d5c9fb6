* input_quad_p: PMOS input pair of bb_buffer, schematic for LVS
* MP1 takes INP and drives DP, MP2 takes INN and drives DN. The n-well is the
* bulk and sits on VDD through the ring. The layout splits each device into
* four fingers in a common-centroid quad. Its dummies have every terminal on
* VDD and are not part of this schematic.
.subckt input_quad_p INP INN DP DN TAIL VDD
XMP1 DP INP TAIL VDD sg13_lv_pmos w=25u l=1u ng=4 m=1
XMP2 DN INN TAIL VDD sg13_lv_pmos w=25u l=1u ng=4 m=1
.ends input_quad_p
