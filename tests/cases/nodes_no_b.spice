* Node A with its capacitors, and no piece of node B
.subckt nodes_no_b A OUT VDD VSS
XMPOUT OUT A VDD VDD sg13_lv_pmos w=5u l=1u
C1 A VSS 5f
C2 A__x1 OUT 1f
C3 BL VSS 3f
.ends nodes_no_b
