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

    # 5.20 Via2, 5.17 Metal3
    Rule("V2.a",    190,    "exact",     ("Via2",),                   "5.20",   "Via2 width"),
    Rule("V2.b",    220,    "space",     ("Via2",),                   "5.20",   "Via2 space"),
    Rule("V2.c",    5,      "enclosure", ("Metal2", "Via2"),          "5.20",   "Metal2 around Via2"),
    Rule("V2.c1",   50,     "enclosure", ("Metal2", "Via2"),          "5.20",   "Metal2 end cap around Via2"),
    Rule("M3.a",    200,    "width",     ("Metal3",),                 "5.17",   "Metal3 width"),
    Rule("M3.b",    210,    "space",     ("Metal3",),                 "5.17",   "Metal3 space"),
    Rule("M3.c",    5,      "enclosure", ("Metal3", "Via2"),          "5.17",   "Metal3 around Via2"),
    Rule("M3.c1",   50,     "enclosure", ("Metal3", "Via2"),          "5.17",   "Metal3 end cap around Via2"),
    Rule("M3.d",    144000, "area",      ("Metal3",),                 "5.17",   "Metal3 area"),
    Rule("M3.e",    240,    "wide space", ("Metal3",),                "5.17",   "Metal3 space beside a line over 0.39 um wide, run over 1 um",
         wider=390, run=1000),

    # 5.20 Via3, 5.17 Metal4
    Rule("V3.a",    190,    "exact",     ("Via3",),                   "5.20",   "Via3 width"),
    Rule("V3.b",    220,    "space",     ("Via3",),                   "5.20",   "Via3 space"),
    Rule("V3.c",    5,      "enclosure", ("Metal3", "Via3"),          "5.20",   "Metal3 around Via3"),
    Rule("V3.c1",   50,     "enclosure", ("Metal3", "Via3"),          "5.20",   "Metal3 end cap around Via3"),
    Rule("M4.a",    200,    "width",     ("Metal4",),                 "5.17",   "Metal4 width"),
    Rule("M4.b",    210,    "space",     ("Metal4",),                 "5.17",   "Metal4 space"),
    Rule("M4.c",    5,      "enclosure", ("Metal4", "Via3"),          "5.17",   "Metal4 around Via3"),
    Rule("M4.c1",   50,     "enclosure", ("Metal4", "Via3"),          "5.17",   "Metal4 end cap around Via3"),
    Rule("M4.d",    144000, "area",      ("Metal4",),                 "5.17",   "Metal4 area"),
    Rule("M4.e",    240,    "wide space", ("Metal4",),                "5.17",   "Metal4 space beside a line over 0.39 um wide, run over 1 um",
         wider=390, run=1000),

    # 5.20 Via4, 5.17 Metal5
    Rule("V4.a",    190,    "exact",     ("Via4",),                   "5.20",   "Via4 width"),
    Rule("V4.b",    220,    "space",     ("Via4",),                   "5.20",   "Via4 space"),
    Rule("V4.c",    5,      "enclosure", ("Metal4", "Via4"),          "5.20",   "Metal4 around Via4"),
    Rule("V4.c1",   50,     "enclosure", ("Metal4", "Via4"),          "5.20",   "Metal4 end cap around Via4"),
    Rule("M5.a",    200,    "width",     ("Metal5",),                 "5.17",   "Metal5 width"),
    Rule("M5.b",    210,    "space",     ("Metal5",),                 "5.17",   "Metal5 space"),
    Rule("M5.c",    5,      "enclosure", ("Metal5", "Via4"),          "5.17",   "Metal5 around Via4"),
    Rule("M5.c1",   50,     "enclosure", ("Metal5", "Via4"),          "5.17",   "Metal5 end cap around Via4"),
    Rule("M5.d",    144000, "area",      ("Metal5",),                 "5.17",   "Metal5 area"),
    Rule("M5.e",    240,    "wide space", ("Metal5",),                "5.17",   "Metal5 space beside a line over 0.39 um wide, run over 1 um",
         wider=390, run=1000),

    # 5.21 TopVia1
    Rule("TV1.a",   420,    "exact",     ("TopVia1",),                "5.21",   "TopVia1 width"),
    Rule("TV1.b",   420,    "space",     ("TopVia1",),                "5.21",   "TopVia1 space"),
    Rule("TV1.c",   100,    "enclosure", ("Metal5", "TopVia1"),       "5.21",   "Metal5 around TopVia1"),
    Rule("TV1.d",   420,    "enclosure", ("TopMetal1", "TopVia1"),    "5.21",   "TopMetal1 around TopVia1"),

    # 5.22 TopMetal1
    Rule("TM1.a",   1640,   "width",     ("TopMetal1",),              "5.22",   "TopMetal1 width"),
    Rule("TM1.b",   1640,   "space",     ("TopMetal1",),              "5.22",   "TopMetal1 space"),

    # 6.11 MIM
    Rule("MIM.a",   1140,   "width",     ("MIM",),                    "6.11",   "MIM width"),
    Rule("MIM.b",   600,    "space",     ("MIM",),                    "6.11",   "MIM space"),
    Rule("MIM.c",   600,    "enclosure", ("Metal5", "MIM"),           "6.11",   "Metal5 around MIM"),
    Rule("MIM.d",   360,    "enclosure", ("MIM", "TopVia1"),          "6.11",   "MIM around TopVia1"),
    Rule("MIM.e",   600,    "distance",  ("TopMetal1", "MIM"),        "6.11",   "TopMetal1 to MIM"),
    Rule("MIM.f",   1300000, "area",     ("MIM",),                    "6.11",   "MIM area of one device"),

    # 6.1.3 npn13G2
    Rule("npnG2.d", 1210,   "distance",  ("TRANS", "N+Activ"),        "6.1.3",  "TRANS to unrelated N+Activ, NWell, nBuLay, nSD:block"),
    Rule("npnG2.d1", 900,   "distance",  ("TRANS", "GatPoly"),        "6.1.3",  "TRANS to unrelated GatPoly"),
    Rule("npnG2.e", 270,    "distance",  ("TRANS", "Cont"),           "6.1.3",  "TRANS to unrelated Cont"),
)

RULES = {rule.name: rule for rule in TABLE}


def value(name):
    return RULES[name].value


def snap(length):
    """The nearest grid point at or above length."""
    return -(-length // GRID) * GRID


# ----------------------------------------------------------------------------
# npn13G2 geometry
# ----------------------------------------------------------------------------

# Read off the kit's predefined npn13G2 layout, library sg13g2_pr, Nx = 1, in
# the coordinates of each of its two cells. The SG13G2 Layout Rules, section
# 6.1, keep the bipolar rules undisclosed and allow no change to this layout.

@dataclass(frozen=True)
class Label:
    layer:     tuple
    text:      str
    x:         int
    y:         int
    rotation:  int
    size:      int
    halign:    str
    valign:    str


# Boxes are (left, bottom, right, top), polygons their points in order.
# The tie rings are single polygons cut open along x = 2650 and x = 2450.
NPN13G2_DEVICE_SHAPES = (
    (("Activ",      "drawing"),  ((-3150, -3130), (-3150,  3580), ( 2650,  3580), ( 2650,  3080), (-2650,  3080),
                                  (-2650, -2630), ( 2650, -2630), ( 2650,  3580), ( 3150,  3580), ( 3150, -3130))),
    (("pSD",        "drawing"),  ((-3350, -3330), (-3350,  3780), ( 2450,  3780), ( 2450,  2880), (-2450,  2880),
                                  (-2450, -2430), ( 2450, -2430), ( 2450,  3780), ( 3350,  3780), ( 3350, -3330))),
    (("TRANS",      "drawing"),  (-2450, -2430,  2450,  2880)),
    (("Metal1",     "pin"),      ( -965, -1260,   975, -1020)),
    (("Metal1",     "pin"),      ( -915,  1010,   925,  1250)),
    (("Metal2",     "pin"),      ( -745,  -780,   745,   770)),
)

NPN13G2_DEVICE_LABELS = (
    #     layer                 text                     x      y   rotation  size  halign    valign
    Label(("TEXT", "drawing"),  "Ae=1*1*0.07*0.90",  -1977, -2546,  90,       350,  "left",   "bottom"),
    Label(("TEXT", "drawing"),  "E",                     0,    -5,   0,       745,  "centre", "centre"),
    Label(("TEXT", "drawing"),  "B",                     5, -1140,   0,       120,  "centre", "centre"),
    Label(("TEXT", "drawing"),  "C",                     5,  1130,   0,       120,  "centre", "centre"),
)

# The core sits at the device origin, mirrored about the x axis
NPN13G2_CORE_AT         = (0, 0)
NPN13G2_CORE_MIRRORED   = True

# The emitter window is drawn twice in the kit's layout, and so here
NPN13G2_CORE_SHAPES = (
    (("Activ",      "drawing"),  ( -925, -1280,   925,  -980)),
    (("Activ",      "mask"),     (( -925,  -980), ( -925,   620), ( -445,   620), ( -235,   830), (  235,   830),
                                  (  445,   620), (  925,   620), (  925,  -980))),
    (("nSD",        "block"),    (( -305,  -940), ( -555,  -690), ( -555,   480), ( -975,   900), ( -975,  2430),
                                  (  975,  2430), (  975,   900), (  555,   480), (  555,  -690), (  305,  -940))),
    (("EmWind",     "drawing"),  (  -35,  -450,    35,   450)),
    (("EmWind",     "drawing"),  (  -35,  -450,    35,   450)),
    (("HeatTrans",  "drawing"),  (  -85,  -500,    85,   500)),
    (("Cont",       "drawing"),  ( -760,  1060,   760,  1220)),
    (("Cont",       "drawing"),  ( -825, -1210,   825, -1050)),
    (("Via1",       "drawing"),  (  110,   530,   300,   720)),
    (("Via1",       "drawing"),  ( -300,   530,  -110,   720)),
    (("Via1",       "drawing"),  (  110,   120,   300,   310)),
    (("Via1",       "drawing"),  ( -300,   120,  -110,   310)),
    (("Via1",       "drawing"),  (  110,  -290,   300,  -100)),
    (("Via1",       "drawing"),  ( -300,  -290,  -110,  -100)),
    (("Via1",       "drawing"),  (  110,  -700,   300,  -510)),
    (("Via1",       "drawing"),  ( -300,  -700,  -110,  -510)),
    (("Metal1",     "drawing"),  ( -975,  1020,   975,  1260)),
    (("Metal1",     "drawing"),  ( -925, -1250,   925, -1010)),
    (("Metal1",     "drawing"),  ( -350,  -770,   350,   785)),
    (("Metal2",     "drawing"),  ( -925,  -770,   925,   785)),
)

NPN13G2_CORE_LABELS = (
    #     layer                      text                x      y    rotation size  halign    valign
    Label(("TEXT",      "drawing"),  "npn13G2",         15, -2310,   0,       350,  "centre", "centre"),
    Label(("HeatTrans", "drawing"),  "npn13G2_base",     0,     0,   0,         1,  "centre", "centre"),
)


def extent(shape):
    """(left, bottom, right, top) of a box or of a polygon's points."""
    if not isinstance(shape[0], tuple):
        return shape
    xs, ys = zip(*shape)
    return min(xs), min(ys), max(xs), max(ys)


def device_shape(name, purpose="drawing"):
    """The one shape of the npn13G2 device level on a kit layer."""
    found = [shape for key, shape in NPN13G2_DEVICE_SHAPES if key == (name, purpose)]
    if len(found) != 1:
        raise ValueError(f"the npn13G2 device level has {len(found)} shapes on {name}.{purpose}, not one")
    return found[0]


NPN13G2_TRANS       = extent(device_shape("TRANS"))
NPN13G2_TIE_PSD     = extent(device_shape("pSD"))
