* bb_buffer: class-AB rail-to-rail buffer, schematic for LVS and the benches
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* Every device lies in a leaf cell; the instances below are all of the top level.
.subckt bb_buffer VDD VSS INP INN OUT
XBIAS_CORE N1 NS RN SU VABP VBP VCP VSW VSS bias_core
XSTARTUP_STACK SU VDD VSS startup_stack
XUNIT_SOURCES N1 TL TP TR VABN VBP VCN VDD unit_sources
XBIAS_RESISTORS NS RN RP VCN VCP W1 VDD VSS bias_resistors
XINPUT_QUAD_N INP INN TR TL TN VSS input_quad_n
XINPUT_QUAD_P INP INN BR BL TP VDD input_quad_p
XCURRENT_SWITCH TN TP VSW W1 VDD VSS current_switch
XSUMMING_MIRROR B BL BR D5 VCN VSS summing_mirror
XPMOS_CASCODES A FL RP TL TR VCP VDD pmos_cascodes
XCLASSAB_CONTROL A B D5 FL N2 P1 VABN VABP VSS classab_control
XOUTPUT_STAGE A B N2 OUT P1 VDD VSS output_stage
XZERO_RESISTORS A B Z1 Z2 VSS zero_resistors
XMILLER_ARRAY OUT Z1 Z2 miller_array
.ends bb_buffer
