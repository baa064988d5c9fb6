+ A VSS 5f
.subckt nodes_orphan_continuation A B VSS
C1 A VSS 5f
C2 B VSS 5f
.ends nodes_orphan_continuation
