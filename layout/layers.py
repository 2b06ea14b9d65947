# GDS layer and datatype of the SG13G2 drawing layers that the project draws or checks
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
NWELL = (31, 0)
PSD = (14, 0)

# pin shapes and their labels
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
