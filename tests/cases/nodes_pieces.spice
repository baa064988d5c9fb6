* Pieces of node A beside nets whose names only resemble it
.subckt nodes_pieces A B AB xdut_A OUT VSS
XMPOUT OUT A__label0xt3 VDD VDD sg13_lv_pmos w=5u l=1u
XCC1 A OUT cap_cmim w=10u l=10u
Rw0 A A__x1 10
C1 A VSS 1f
C2 A__x1 VSS 2f
C3 AB VSS 4f
C4 xdut_A VSS 8f
C5 A__label0xt3 B 16f
C6 A A__x1 32f
C7 B__x1 VSS 64f
.ends nodes_pieces
