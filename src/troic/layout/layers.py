# IHP SG13G2 layers and rules
#
# Layer numbers follow the kit's KLayout layer table. Rule values are the
# kit's (sg13g2 design rules) in nanometres, with the margins the generators
# add named beside them.

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)

# Pin and label layers of each metal
PIN_LAYERS = {
    METAL1: (METAL1_PIN, METAL1_TEXT),
    METAL2: (METAL2_PIN, METAL2_TEXT),
    METAL3: (METAL3_PIN, METAL3_TEXT),
}

# Kit rules (nm)
GRID = 5
CONT_SIZE = 160          # Cnt.a
CONT_SPACE = 180         # Cnt.b
CONT_POLY_ENCLOSURE = 70  # Cnt.d
CONT_POLY_TO_ACTIV = 140  # Cnt.e
POLY_SPACE = 180         # Gat.b
ACTIV_SPACE = 210        # Act.b
METAL1_SPACE = 180       # M1.b
METAL_SPACE = 210        # M2.b, M3.b
VIA_SIZE = 190           # V1.a, Vn.a
VIA_ENDCAP = 50          # V1.c1, M2.c1
VIA_SIDE = 10            # V1.c (Metal1), 5 for Metal2 and Metal3
NWELL_OVER_PACTIV = 310  # NW.c
VIA_SPACE = 220          # V2.b, V3.b, V4.b
VIA_ARRAY_SPACE = 290    # V2.b1 to V4.b1, in an array over three by three
WIDE_METAL_SPACE = 600   # Mn.f, beside a line over 10 um wide
TOPVIA1_SIZE = 420       # TV1.a
TOPVIA1_SPACE = 420      # TV1.b
TOPVIA1_TOPMETAL1_ENCLOSURE = 420  # TV1.d
MIM_WIDTH = 1140         # MIM.a
MIM_METAL5_ENCLOSURE = 600  # MIM.c
MIM_TOPMETAL1_SPACE = 600   # MIM.e
MIM_AREA_MIN = 1300000   # MIM.f, in nm2
MIM_AREA_MAX = 5625000000  # MIM.g, in nm2
