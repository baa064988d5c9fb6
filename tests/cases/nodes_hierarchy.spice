* A hierarchical netlist, where A names a net in each subcircuit
.subckt inner A VSS
C1 A VSS 5f
.ends inner
.subckt outer A B VSS
XINNER B VSS inner
C1 A VSS 5f
C2 B VSS 5f
.ends outer
