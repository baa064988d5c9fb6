* Node A with a capacitor that names a model after its value
.subckt nodes_model_capacitor A B VSS
C1 A VSS 5f
C2 A__x1 VSS 2f cmodel
C3 B VSS 3f
.ends nodes_model_capacitor
