"""GDS layer numbers of the SG13G2 layers that the generators draw."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = (63, 0)
BOUNDARY = (189, 4)

PIN_DATATYPE = 2
LABEL_DATATYPE = 25

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}
LEF_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL5: "Metal5", TOPMETAL1: "TopMetal1"}


def pin(layer):
    return (layer[0], PIN_DATATYPE)


def label(layer):
    return (layer[0], LABEL_DATATYPE)
