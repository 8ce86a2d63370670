"""SKY130 GDS layer map: the kit's layer names, (layer, datatype) pairs as in the kit's docs."""
from typing import NamedTuple


class L(NamedTuple):
    layer: int
    datatype: int


DIFF = L(65, 20)
TAP = L(65, 44)
POLY = L(66, 20)
LICON1 = L(66, 44)
NPC = L(95, 20)
LI1 = L(67, 20)
LI1_LABEL = L(67, 5)
LI1_PIN = L(67, 16)
MCON = L(67, 44)
MET1 = L(68, 20)
MET1_LABEL = L(68, 5)
MET1_PIN = L(68, 16)
NWELL = L(64, 20)
NWELL_LABEL = L(64, 5)
NWELL_PIN = L(64, 16)
PWELL_LABEL = L(64, 59)
PWELL_PIN = L(122, 16)
NSDM = L(93, 44)
PSDM = L(94, 20)
AREAID_SC = L(81, 4)
PR_BOUNDARY = L(235, 4)
