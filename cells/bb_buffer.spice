* bb_buffer: class-AB rail-to-rail buffer, schematic for LVS and the benches
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
.subckt bb_buffer VDD VSS INP INN OUT
XMB3 VBP VBP VDD VDD sg13_lv_pmos w=3.3u l=5.5u ng=1 m=1
XMB4 N1 VBP VDD VDD sg13_lv_pmos w=3.3u l=5.5u ng=1 m=1
XMB1C N1 N1 X1 VSS sg13_lv_nmos w=4.2u l=4u ng=1 m=1
XMB2C VBP N1 X2 VSS sg13_lv_nmos w=16.8u l=4u ng=4 m=1
XMB1 X1 X1 VSS VSS sg13_lv_nmos w=4.2u l=4u ng=1 m=1
XMB2 X2 X1 NS VSS sg13_lv_nmos w=16.8u l=4u ng=4 m=1
XRB NS VSS VSS rppd w=0.5u l=342.4u
XMS2_1 SU VSS MS2_S1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_2 MS2_S1 VSS MS2_S2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_3 MS2_S2 VSS MS2_S3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_4 MS2_S3 VSS MS2_S4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_5 MS2_S4 VSS MS2_S5 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_6 MS2_S5 VSS MS2_S6 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_7 MS2_S6 VSS MS2_S7 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_8 MS2_S7 VSS MS2_S8 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_9 MS2_S8 VSS MS2_S9 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_10 MS2_S9 VSS MS2_S10 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_11 MS2_S10 VSS MS2_S11 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_12 MS2_S11 VSS MS2_S12 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_13 MS2_S12 VSS MS2_S13 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_14 MS2_S13 VSS MS2_S14 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_15 MS2_S14 VSS MS2_S15 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2_16 MS2_S15 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS3 SU X1 VSS VSS sg13_lv_nmos w=4.2u l=4u ng=1 m=1
XMS1 VBP SU VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=1
XMBN VCN VBP VDD VDD sg13_lv_pmos w=3.3u l=5.5u ng=1 m=1
XRCN VCN RN VSS rppd w=0.5u l=1103u
XMNR RN RN VSS VSS sg13_lv_nmos w=8.23u l=8u ng=1 m=1
XMPR RP RP VDD VDD sg13_lv_pmos w=4.82u l=2u ng=1 m=1
XRCP RP VCP VSS rppd w=0.5u l=1199u
XMSP VCP RN VSS VSS sg13_lv_nmos w=8.23u l=8u ng=1 m=1
XMPOR P1 P1 VDD VDD sg13_lv_pmos w=0.31u l=1u ng=1 m=1
XMPABR VABP VABP P1 P1 sg13_lv_pmos w=1.08u l=1u ng=1 m=1
XMSABP VABP RN VSS VSS sg13_lv_nmos w=8.23u l=8u ng=1 m=1
XMBABN VABN VBP VDD VDD sg13_lv_pmos w=3.3u l=5.5u ng=1 m=1
XMNABR VABN VABN N2 VSS sg13_lv_nmos w=0.34u l=1u ng=1 m=1
XMNOR_1 N2 N2 MNOR_S1 VSS sg13_lv_nmos w=0.21u l=3u ng=1 m=1
XMNOR_2 MNOR_S1 N2 VSS VSS sg13_lv_nmos w=0.21u l=3u ng=1 m=1
XRSW VDD W1 VSS rppd w=0.5u l=1679u
XMPSWR VSW VSW W1 VDD sg13_lv_pmos w=12.5u l=1u ng=2 m=1
XMSSW VSW RN VSS VSS sg13_lv_nmos w=8.23u l=8u ng=1 m=1
XMPT TP VBP VDD VDD sg13_lv_pmos w=13.2u l=5.5u ng=4 m=1
XMPSW SW VSW TP VDD sg13_lv_pmos w=50u l=1u ng=8 m=1
XMN7 SW SW VSS VSS sg13_lv_nmos w=5.03u l=4u ng=1 m=1
XMNT TN SW VSS VSS sg13_lv_nmos w=5.03u l=4u ng=1 m=1
XMP3 TL VBP VDD VDD sg13_lv_pmos w=13.2u l=5.5u ng=4 m=1
XMP4 TR VBP VDD VDD sg13_lv_pmos w=13.2u l=5.5u ng=4 m=1
XMP5 FL VCP TL VDD sg13_lv_pmos w=14.46u l=2u ng=3 m=1
XMP6 A VCP TR VDD sg13_lv_pmos w=14.46u l=2u ng=3 m=1
XMN3 BL D5 VSS VSS sg13_lv_nmos w=1.79u l=10u ng=1 m=1
XMN4 BR D5 VSS VSS sg13_lv_nmos w=1.79u l=10u ng=1 m=1
XMN5 D5 VCN BL VSS sg13_lv_nmos w=24.69u l=8u ng=3 m=1
XMN6 B VCN BR VSS sg13_lv_nmos w=24.69u l=8u ng=3 m=1
XMPAB A VABP B A sg13_lv_pmos w=1.04u l=1u ng=1 m=1
XMNAB A VABN B VSS sg13_lv_nmos w=0.43u l=1u ng=1 m=1
XMPF FL VABP D5 FL sg13_lv_pmos w=1.04u l=1u ng=1 m=1
XMNF FL VABN D5 VSS sg13_lv_nmos w=0.43u l=1u ng=1 m=1
XMPOUT OUT A VDD VDD sg13_lv_pmos w=5.58u l=1u ng=18 m=1
XMNOUT OUT B VSS VSS sg13_lv_nmos w=1.89u l=3u ng=9 m=1
XCC1 OUT Z1 cap_cmim w=24.71u l=24.71u
XRZ1 Z1 A VSS rppd w=0.5u l=376.6u
XCC2 OUT Z2 cap_cmim w=24.71u l=24.71u
XRZ2 Z2 B VSS rppd w=0.5u l=376.6u
XINPUT_QUAD_N INP INN TR TL TN VSS input_quad_n
XINPUT_QUAD_P INP INN BR BL TP VDD input_quad_p
.ends bb_buffer
