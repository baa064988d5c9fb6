.subckt miller_array OUT Z1 Z2
XCC1 OUT Z1 cap_cmim w=12.355u l=12.355u m=4
XCC2 OUT Z2 cap_cmim w=12.355u l=12.355u m=4
.ends miller_array
