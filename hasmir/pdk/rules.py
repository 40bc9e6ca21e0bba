"""Design rules of SG13G2 that the generators draw to, in um.

Values are the layout rules of the kit's design rule manual (rule names in
the comments). Where we draw with more room than the rule, the drawn value
is given and the rule is named beside it.
"""

GRID = 0.005

# Activ and implants
ACTIV_SPACE = 0.21          # Act.b
PSD_ENCLOSE_ACTIV = 0.03    # pSD.c1, substrate tie
NWELL_ENCLOSE_NTAP = 0.24   # NW.e
NWELL_SPACE_PTAP = 0.31     # NW.d, to P+ Activ outside the well
PSD_SPACE_NACTIV = 0.18     # pSD.d

# contacts
CONT_SIZE = 0.16            # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
ACTIV_ENCLOSE_CONT = 0.07   # Cnt.c
METAL1_ENCLOSE_CONT = 0.05  # M1.c1, drawn on every side

# metals and vias
METAL1_WIDTH = 0.16         # M1.a
METAL1_SPACE = 0.18         # M1.b
METALN_WIDTH = 0.20         # Mn.a
METALN_SPACE = 0.21         # Mn.b
WIDE_METAL_SPACE = 0.24     # M1.e and Mn.e, beside a line over 0.3 um (M1) or 0.39 um (Mn)
VIA_SIZE = 0.19             # V1.a, Vn.a
VIA_SPACE = 0.22            # V1.b, Vn.b
METAL_ENCLOSE_VIA = 0.05    # V1.c1 and Vn.c1 endcap, drawn on every side
