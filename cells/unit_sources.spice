* unit_sources: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt unit_sources N1 TL TP TR VABN VBP VCN VDD
XMB3 VBP VBP VDD VDD sg13_lv_pmos w=3.3u l=5.5u ng=1 m=1
XMB4 N1 VBP VDD VDD sg13_lv_pmos w=3.3u l=5.5u ng=1 m=1
XMBN VCN VBP VDD VDD sg13_lv_pmos w=3.3u l=5.5u ng=1 m=1
XMBABN VABN VBP VDD VDD sg13_lv_pmos w=3.3u l=5.5u ng=1 m=1
XMPT TP VBP VDD VDD sg13_lv_pmos w=13.2u l=5.5u ng=4 m=1
XMP3 TL VBP VDD VDD sg13_lv_pmos w=13.2u l=5.5u ng=4 m=1
XMP4 TR VBP VDD VDD sg13_lv_pmos w=13.2u l=5.5u ng=4 m=1
.ends unit_sources
