"""GDS layer numbers of IHP SG13G2 used by the cells."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PRBOUNDARY = (189, 4)
