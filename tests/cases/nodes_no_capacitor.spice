* A schematic: nodes A and B on devices, with no capacitor of wiring
.subckt nodes_no_capacitor A B OUT VDD VSS
XMPOUT OUT A VDD VDD sg13_lv_pmos w=5u l=1u
XMNOUT OUT B VSS VSS sg13_lv_nmos w=5u l=3u
.ends nodes_no_capacitor
