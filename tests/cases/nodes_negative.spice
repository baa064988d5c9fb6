* Node A with one negative capacitor
.subckt nodes_negative A B VSS
C1 A VSS 5f
C2 A__x1 VSS -2f
C3 B VSS 3f
.ends nodes_negative
