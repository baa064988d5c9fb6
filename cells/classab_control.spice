* classab_control: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt classab_control A B D5 FL N2 P1 VABN VABP VSS
XMNAB A VABN B VSS sg13_lv_nmos w=0.43u l=1u ng=1 m=1
XMNF FL VABN D5 VSS sg13_lv_nmos w=0.43u l=1u ng=1 m=1
XMNABR VABN VABN N2 VSS sg13_lv_nmos w=0.34u l=1u ng=1 m=1
XMPAB A VABP B A sg13_lv_pmos w=1.04u l=1u ng=1 m=1
XMPF FL VABP D5 FL sg13_lv_pmos w=1.04u l=1u ng=1 m=1
XMPABR VABP VABP P1 P1 sg13_lv_pmos w=1.08u l=1u ng=1 m=1
.ends classab_control
