* Node A at 50 fF and node B at 45 fF
.subckt nodes_over_a50_b45 A B VSS
C1 A VSS 50f
C2 B VSS 45f
.ends nodes_over_a50_b45
