"""SG13G2 layout rules that the generators draw to, in um.

Rule names are those of the kit's layout rules. Where we draw with more room than a rule asks,
the drawn value is given and the rule's own value is in the comment.
"""

GRID = 0.005

PSD_ENCLOSE_ACTIV = 0.03    # pSD.c1, substrate tie
NWELL_ENCLOSE_NTAP = 0.31   # NW.e asks 0.24
WELL_GAP = 0.50             # NWell to P+ Activ outside it, NW.d asks 0.31

CONT_SIZE = 0.16            # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
ACTIV_ENCLOSE_CONT = 0.07   # Cnt.c

VIA_SIZE = 0.19             # V1.a, V2.a
VIA_SPACE = 0.22            # V1.b, V2.b
METAL_ENCLOSE_VIA = 0.05    # V1.c1 and V2.c1 endcap, drawn on every side
