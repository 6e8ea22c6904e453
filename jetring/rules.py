# ----------------------------------------------------------------------------
# rules.py   SG13G2 layout rule table in integer nanometres
# ----------------------------------------------------------------------------

from dataclasses import dataclass

GRID = 5


@dataclass(frozen=True)
class Rule:
    name:    str
    value:   int
    kind:    str
    layers:  tuple
    section: str
    text:    str
    wider:   int = 0
    run:     int = 0


# Kinds, with the layers they name:
#   width      (A,)      least width of A
#   exact      (A,)      width of a cut, least and greatest
#   space      (A,)      least space between two shapes of A
#   net space  (A,)      least space between shapes of A on different nets
#   wide space (A,)      least space beside a line of A wider than `wider`,
#                        over a parallel run longer than `run`
#   distance   (A, B)    least space from A to B
#   enclosure  (A, B)    least margin of A around B
#   extension  (A, B)    least length of A beyond the edge of B
#   area       (A,)      least area of A, in square nanometres
#
# Derived kit layers (SG13G2 Layout Rules, section 4.2) are written as
# N+Activ, P+Activ, NWellTie, SubstrateTie, NFET and PFET.

TABLE = (
    # 5.1 NWell
    Rule("NW.a",    620,    "width",     ("NWell",),                  "5.1",    "NWell width"),
    Rule("NW.b",    620,    "space",     ("NWell",),                  "5.1",    "NWell space, same net"),
    Rule("NW.b1",   1800,   "net space", ("NWell",),                  "5.1",    "PWell width between NWell of different nets"),
    Rule("NW.c",    310,    "enclosure", ("NWell", "P+Activ"),        "5.1",    "NWell around P+Activ"),
    Rule("NW.d",    310,    "distance",  ("NWell", "N+Activ"),        "5.1",    "NWell to outside N+Activ"),
    Rule("NW.e",    240,    "enclosure", ("NWell", "NWellTie"),       "5.1",    "NWell around an NWell tie"),
    Rule("NW.f",    240,    "distance",  ("NWell", "SubstrateTie"),   "5.1",    "NWell to a substrate tie"),

    # 5.5 Activ
    Rule("Act.a",   150,    "width",     ("Activ",),                  "5.5",    "Activ width"),
    Rule("Act.b",   210,    "space",     ("Activ",),                  "5.5",    "Activ space"),
    Rule("Act.c",   230,    "extension", ("Activ", "GatPoly"),        "5.5",    "source and drain beyond the gate"),
    Rule("Act.d",   122000, "area",      ("Activ",),                  "5.5",    "Activ area"),

    # 5.8 GatPoly
    Rule("Gat.a",   130,    "width",     ("GatPoly",),                "5.8",    "GatPoly width"),
    Rule("Gat.b",   180,    "space",     ("GatPoly",),                "5.8",    "GatPoly space"),
    Rule("Gat.c",   180,    "extension", ("GatPoly", "Activ"),        "5.8",    "gate end cap beyond Activ"),
    Rule("Gat.d",   70,     "distance",  ("GatPoly", "Activ"),        "5.8",    "GatPoly to Activ"),
    Rule("Gat.e",   90000,  "area",      ("GatPoly",),                "5.8",    "GatPoly area"),

    # 5.10 pSD
    Rule("pSD.a",   310,    "width",     ("pSD",),                    "5.10",   "pSD width"),
    Rule("pSD.b",   310,    "space",     ("pSD",),                    "5.10",   "pSD space"),
    Rule("pSD.c",   180,    "enclosure", ("pSD", "P+Activ"),          "5.10",   "pSD around P+Activ in NWell"),
    Rule("pSD.c1",  30,     "enclosure", ("pSD", "SubstrateTie"),     "5.10",   "pSD around P+Activ in PWell"),
    Rule("pSD.d",   180,    "distance",  ("pSD", "N+Activ"),          "5.10",   "pSD to N+Activ in PWell"),
    Rule("pSD.d1",  30,     "distance",  ("pSD", "NWellTie"),         "5.10",   "pSD to N+Activ in NWell"),
    Rule("pSD.i",   300,    "enclosure", ("pSD", "PFET"),             "5.10",   "pSD around a PFET gate"),
    Rule("pSD.j",   300,    "distance",  ("pSD", "NFET"),             "5.10",   "pSD to an NFET gate"),
    Rule("pSD.k",   250000, "area",      ("pSD",),                    "5.10",   "pSD area"),

    # 5.14 Cont
    Rule("Cnt.a",   160,    "exact",     ("Cont",),                   "5.14",   "Cont width"),
    Rule("Cnt.b",   180,    "space",     ("Cont",),                   "5.14",   "Cont space"),
    Rule("Cnt.c",   70,     "enclosure", ("Activ", "Cont"),           "5.14",   "Activ around Cont"),
    Rule("Cnt.d",   70,     "enclosure", ("GatPoly", "Cont"),         "5.14",   "GatPoly around Cont"),
    Rule("Cnt.e",   140,    "distance",  ("Cont", "Activ"),           "5.14",   "Cont on GatPoly to Activ"),
    Rule("Cnt.f",   110,    "distance",  ("Cont", "GatPoly"),         "5.14",   "Cont on Activ to GatPoly"),
    Rule("Cnt.g1",  90,     "distance",  ("pSD", "Cont"),             "5.14",   "pSD to Cont on nSD Activ"),
    Rule("Cnt.g2",  90,     "enclosure", ("pSD", "Cont"),             "5.14",   "pSD around Cont on pSD Activ"),

    # 5.16 Metal1
    Rule("M1.a",    160,    "width",     ("Metal1",),                 "5.16",   "Metal1 width"),
    Rule("M1.b",    180,    "space",     ("Metal1",),                 "5.16",   "Metal1 space"),
    Rule("M1.c1",   50,     "enclosure", ("Metal1", "Cont"),          "5.16",   "Metal1 end cap around Cont"),
    Rule("M1.d",    90000,  "area",      ("Metal1",),                 "5.16",   "Metal1 area"),
    Rule("M1.e",    220,    "wide space", ("Metal1",),                "5.16",   "Metal1 space beside a line over 0.3 um wide, run over 1 um",
         wider=300, run=1000),

    # 5.17 Metal(n)
    Rule("M2.a",    200,    "width",     ("Metal2",),                 "5.17",   "Metal2 width"),
    Rule("M2.b",    210,    "space",     ("Metal2",),                 "5.17",   "Metal2 space"),
    Rule("M2.c",    5,      "enclosure", ("Metal2", "Via1"),          "5.17",   "Metal2 around Via1"),
    Rule("M2.c1",   50,     "enclosure", ("Metal2", "Via1"),          "5.17",   "Metal2 end cap around Via1"),
    Rule("M2.d",    144000, "area",      ("Metal2",),                 "5.17",   "Metal2 area"),
    Rule("M2.e",    240,    "wide space", ("Metal2",),                "5.17",   "Metal2 space beside a line over 0.39 um wide, run over 1 um",
         wider=390, run=1000),

    # 5.19 Via1
    Rule("V1.a",    190,    "exact",     ("Via1",),                   "5.19",   "Via1 width"),
    Rule("V1.b",    220,    "space",     ("Via1",),                   "5.19",   "Via1 space"),
    Rule("V1.c",    10,     "enclosure", ("Metal1", "Via1"),          "5.19",   "Metal1 around Via1"),
    Rule("V1.c1",   50,     "enclosure", ("Metal1", "Via1"),          "5.19",   "Metal1 end cap around Via1"),

    # 6.1.3 npn13G2
    Rule("npnG2.d", 1210,   "distance",  ("TRANS", "N+Activ"),        "6.1.3",  "TRANS to unrelated N+Activ, NWell, nBuLay, nSD:block"),
)

RULES = {rule.name: rule for rule in TABLE}


def value(name):
    return RULES[name].value


def snap(length):
    """The nearest grid point at or above length."""
    return -(-length // GRID) * GRID


# ----------------------------------------------------------------------------
# npn13G2 outline
# ----------------------------------------------------------------------------

# Read off the kit's predefined npn13G2 layout (library sg13g2_pr, Nx = 1),
# in that cell's own coordinates. The device itself is drawn in a later part.
NPN13G2_TRANS       = (-2450, -2430, 2450, 2880)
NPN13G2_TIE_PSD     = (-3350, -3330, 3350, 3780)
