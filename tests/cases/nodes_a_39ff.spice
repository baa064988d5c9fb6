* Node A at 39 fF and node B at 10 fF beyond the gates, in several value forms
.subckt nodes_a_39ff A B OUT VDD VSS
XMPOUT OUT A__label0xt1 VDD VDD sg13_lv_pmos w=5u l=1u
XMNOUT OUT B VSS VSS sg13_lv_nmos w=5u l=3u
Rw0 A A__label0xt1 12.5
C1 A VSS 20f
c2 A__label0xt1 VDD 0.012p
C3 A__label0xn2 OUT 4.5e-15
C4 A VDD c=2.5fF
Cw5 B VSS 1e-14
.ends nodes_a_39ff
