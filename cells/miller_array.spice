* miller_array: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
.subckt miller_array OUT Z1 Z2
XCC1 OUT Z1 cap_cmim w=12.33u l=12.33u m=4
XCC2 OUT Z2 cap_cmim w=12.33u l=12.33u m=4
.ends miller_array
