* Node A with one capacitor value that is no number
.subckt nodes_garbled A B VSS
C1 A VSS 5f
C2 A__x1 VSS 1.2xf
C3 B VSS 3f
.ends nodes_garbled
