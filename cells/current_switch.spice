* current_switch: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt current_switch TN TP VSW W1 VDD VSS
XMPSW SW VSW TP VDD sg13_lv_pmos w=50u l=1u ng=8 m=1
XMPSWR VSW VSW W1 VDD sg13_lv_pmos w=12.5u l=1u ng=2 m=1
XMN7 SW SW VSS VSS sg13_lv_nmos w=5.03u l=4u ng=1 m=1
XMNT TN SW VSS VSS sg13_lv_nmos w=5.03u l=4u ng=1 m=1
.ends current_switch
