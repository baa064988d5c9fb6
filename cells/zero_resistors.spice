* zero_resistors: rppd resistors of bb_buffer, schematic for LVS
* Each resistor is a chain of equal segments. The layout's dummies have both
* ends on VSS and are not part of this schematic.
.subckt zero_resistors A B Z1 Z2 VSS
XRZ1_1 Z1 RZ1_S1 VSS rppd w=0.5u l=26.9u
XRZ1_2 RZ1_S1 RZ1_S2 VSS rppd w=0.5u l=26.9u
XRZ1_3 RZ1_S2 RZ1_S3 VSS rppd w=0.5u l=26.9u
XRZ1_4 RZ1_S3 RZ1_S4 VSS rppd w=0.5u l=26.9u
XRZ1_5 RZ1_S4 RZ1_S5 VSS rppd w=0.5u l=26.9u
XRZ1_6 RZ1_S5 RZ1_S6 VSS rppd w=0.5u l=26.9u
XRZ1_7 RZ1_S6 RZ1_S7 VSS rppd w=0.5u l=26.9u
XRZ1_8 RZ1_S7 RZ1_S8 VSS rppd w=0.5u l=26.9u
XRZ1_9 RZ1_S8 RZ1_S9 VSS rppd w=0.5u l=26.9u
XRZ1_10 RZ1_S9 RZ1_S10 VSS rppd w=0.5u l=26.9u
XRZ1_11 RZ1_S10 RZ1_S11 VSS rppd w=0.5u l=26.9u
XRZ1_12 RZ1_S11 RZ1_S12 VSS rppd w=0.5u l=26.9u
XRZ1_13 RZ1_S12 RZ1_S13 VSS rppd w=0.5u l=26.9u
XRZ1_14 RZ1_S13 A VSS rppd w=0.5u l=26.9u
XRZ2_1 Z2 RZ2_S1 VSS rppd w=0.5u l=26.9u
XRZ2_2 RZ2_S1 RZ2_S2 VSS rppd w=0.5u l=26.9u
XRZ2_3 RZ2_S2 RZ2_S3 VSS rppd w=0.5u l=26.9u
XRZ2_4 RZ2_S3 RZ2_S4 VSS rppd w=0.5u l=26.9u
XRZ2_5 RZ2_S4 RZ2_S5 VSS rppd w=0.5u l=26.9u
XRZ2_6 RZ2_S5 RZ2_S6 VSS rppd w=0.5u l=26.9u
XRZ2_7 RZ2_S6 RZ2_S7 VSS rppd w=0.5u l=26.9u
XRZ2_8 RZ2_S7 RZ2_S8 VSS rppd w=0.5u l=26.9u
XRZ2_9 RZ2_S8 RZ2_S9 VSS rppd w=0.5u l=26.9u
XRZ2_10 RZ2_S9 RZ2_S10 VSS rppd w=0.5u l=26.9u
XRZ2_11 RZ2_S10 RZ2_S11 VSS rppd w=0.5u l=26.9u
XRZ2_12 RZ2_S11 RZ2_S12 VSS rppd w=0.5u l=26.9u
XRZ2_13 RZ2_S12 RZ2_S13 VSS rppd w=0.5u l=26.9u
XRZ2_14 RZ2_S13 B VSS rppd w=0.5u l=26.9u
.ends zero_resistors
