* Node A at 45 fF and node B at 50 fF
.subckt nodes_over_a45_b50 A B VSS
C1 A VSS 45f
C2 B VSS 50f
.ends nodes_over_a45_b50
