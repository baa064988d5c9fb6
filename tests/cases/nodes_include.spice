* Node A with part of its wiring in another file
.subckt nodes_include A B VSS
.include nodes_a_39ff.spice
C1 A VSS 5f
C3 B VSS 3f
.ends nodes_include
