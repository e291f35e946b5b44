"""SG13G2 layers and the design-rule values the layout generators rely on."""

from dataclasses import dataclass

GRID = 0.005

# Layers
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25

# Rule values in um (areas in um2), keyed by the rule name of the layout rules
RULES = {
    # NWell
    "NW.a": 0.62,  # width
    "NW.b": 0.62,  # space, same net
    "NW.b1": 1.80,  # PWell width between NWells of different nets
    "NW.c": 0.31,  # enclosure of P+Activ
    "NW.d": 0.31,  # space to N+Activ outside
    "NW.e": 0.24,  # enclosure of an N+ tie
    "NW.f": 0.24,  # space to a P+ substrate tie
    # Activ
    "Act.a": 0.15,
    "Act.b": 0.21,
    # GatPoly
    "Gat.a": 0.13,  # width
    "Gat.b": 0.18,  # space
    "Gat.c": 0.18,  # extension over Activ (end cap)
    "Gat.d": 0.07,  # space to Activ
    "Gat.e": 0.09,  # area
    # pSD
    "pSD.b": 0.31,  # space
    "pSD.c": 0.18,  # enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # enclosure of P+Activ in PWell
    "pSD.d": 0.18,  # space to N+Activ in PWell
    "pSD.d1": 0.03,  # space to N+Activ in NWell
    "pSD.j": 0.30,  # space to an NFET gate
    # Cont
    "Cnt.a": 0.16,  # width, exact
    "Cnt.b": 0.18,  # space
    "Cnt.b1": 0.20,  # space in arrays larger than 4 x 4, one direction
    "Cnt.c": 0.07,  # Activ enclosure
    "Cnt.d": 0.07,  # GatPoly enclosure
    "Cnt.e": 0.14,  # contact on GatPoly to Activ
    "Cnt.f": 0.11,  # contact on Activ to GatPoly
    "Cnt.g1": 0.09,  # pSD space to a contact on N+Activ
    "Cnt.g2": 0.09,  # pSD overlap of a contact on P+Activ
    # Metal1
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,  # Cont enclosure
    "M1.c1": 0.05,  # Cont endcap enclosure
    "M1.d": 0.09,  # area
    "M1.e": 0.22,  # space when wider than 0.30 over a run above 1.0
    "M1.f": 0.60,  # space when wider than 10.0 over a run above 10.0
    # Metal2 to Metal5
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,  # enclosure of the via below
    "Mn.c1": 0.05,  # endcap enclosure of the via below
    "Mn.d": 0.144,  # area
    "Mn.e": 0.24,  # space when wider than 0.39 over a run above 1.0
    "Mn.f": 0.60,  # space when wider than 10.0 over a run above 10.0
    # Via1
    "V1.a": 0.19,  # width, exact
    "V1.b": 0.22,
    "V1.b1": 0.29,  # space in arrays larger than 3 x 3, one direction
    "V1.c": 0.01,  # Metal1 enclosure
    "V1.c1": 0.05,  # Metal1 endcap enclosure
    # Via2 to Via4
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c": 0.005,  # enclosure by the metal below
    "Vn.c1": 0.05,
    # TopVia1 and TopMetal1
    "TV1.a": 0.42,  # width, exact
    "TV1.b": 0.42,
    "TV1.c": 0.10,  # Metal5 enclosure
    "TV1.d": 0.42,  # TopMetal1 enclosure
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    # TopVia2 and TopMetal2
    "TV2.a": 0.90,  # width, exact
    "TV2.b": 1.06,
    "TV2.c": 0.50,  # TopMetal1 enclosure
    "TV2.d": 0.50,  # TopMetal2 enclosure
    "TM2.a": 2.00,
    "TM2.b": 2.00,
    # MIM
    "MIM.b": 0.60,  # space
    "MIM.c": 0.60,  # Metal5 enclosure of MIM
    "MIM.e": 0.60,  # TopMetal1 space to MIM
    "MIM.g": 5625.0,  # largest MIM area of one device
    # Latch-up, largest distance to a tie
    "LU.a": 20.0,  # P+Activ in NWell to an N+ NWell tie
    "LU.b": 20.0,  # N+Activ in PWell to a P+ substrate tie
    # Metal slits are needed above this width (Slt.c, not in the DRC deck)
    "Slt.c": 30.0,
}


@dataclass(frozen=True)
class Metal:
    name: str
    width: float
    area: float


@dataclass(frozen=True)
class Via:
    name: str
    below: str
    above: str
    size: float
    space: float
    array_space: float  # one direction, arrays above array_limit in both
    array_limit: int
    endcap_below: float
    endcap_above: float


METALS = {
    "Metal1": Metal("Metal1", RULES["M1.a"], RULES["M1.d"]),
    "TopMetal1": Metal("TopMetal1", RULES["TM1.a"], 0.0),
    "TopMetal2": Metal("TopMetal2", RULES["TM2.a"], 0.0),
}
for _number in range(2, 6):
    METALS[f"Metal{_number}"] = Metal(f"Metal{_number}", RULES["Mn.a"], RULES["Mn.d"])

METAL_STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

VIAS = {
    "Via1": Via("Via1", "Metal1", "Metal2", RULES["V1.a"], RULES["V1.b"], RULES["V1.b1"], 3,
                RULES["V1.c1"], RULES["Mn.c1"]),
    "TopVia1": Via("TopVia1", "Metal5", "TopMetal1", RULES["TV1.a"], RULES["TV1.b"],
                   RULES["TV1.b"], 0, RULES["TV1.c"], RULES["TV1.d"]),
    "TopVia2": Via("TopVia2", "TopMetal1", "TopMetal2", RULES["TV2.a"], RULES["TV2.b"],
                   RULES["TV2.b"], 0, RULES["TV2.c"], RULES["TV2.d"]),
}
for _number in range(2, 5):
    VIAS[f"Via{_number}"] = Via(
        f"Via{_number}", f"Metal{_number}", f"Metal{_number + 1}", RULES["Vn.a"], RULES["Vn.b"],
        RULES["Vn.b1"], 3, RULES["Vn.c1"], RULES["Mn.c1"])

# Cont treated as the via from Activ or GatPoly to Metal1
CONT = Via("Cont", "Activ", "Metal1", RULES["Cnt.a"], RULES["Cnt.b"], RULES["Cnt.b1"], 4,
           RULES["Cnt.c"], RULES["M1.c1"])


def via_between(lower, upper):
    """Via layer joining two neighbouring metals."""
    for via in VIAS.values():
        if via.below == lower and via.above == upper:
            return via
    raise ValueError(f"no via joins {lower} and {upper}")
