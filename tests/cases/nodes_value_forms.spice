* Node A with twelve capacitors of 1 fF each, written in every form the check reads
.subckt nodes_value_forms A VSS
C1 A VSS 1f
C2 A VSS 1F
C3 A VSS 1fF
C4 A VSS 0.001p
C5 A VSS 0.000001n
C6 A VSS 1e-9u
C7 A VSS 1e-12m
C8 A VSS 1e-15
C9 A VSS c=1f
C10 A VSS C=0.001p
C11 A VSS 0.5f m=2
* A comment between a line and its continuation
C12 A
+ VSS 1f
.ends nodes_value_forms
