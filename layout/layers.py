"""The kit's GDS layer numbers, for the scripts that draw and for those that only read GDS
(merge_rf.py, centroids.py), which need not load the kit's PCell library to know them."""

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "PolyRes": (128, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL_DATATYPE = 25  # text labels ride on the metal's number with this datatype

# the routing metals from the bottom up, and the cut between each and the next
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
