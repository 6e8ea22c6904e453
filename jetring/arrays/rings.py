# ----------------------------------------------------------------------------
# rings.py   ring oscillator arrays of slices
# ----------------------------------------------------------------------------

from .tiler import Array, Pin

ENABLE        = "ring_en"
BUFFER        = "cmos_inv"
LOAD          = "cap_load"

# Ring input and output pin of each slice on the track; a load passes the node on
RING_PINS = {
    "ring_en":     ("A", "Y"),
    "cmos_inv":    ("A", "Y"),
    "bicmos_inv":  ("A", "Y"),
    "cap_load":    ("A", "A"),
}


def ring(name, inverter, stages, load=None):
    """ring_en, stages - 1 inverters, a load on every stage node if given, and a cmos_inv output buffer."""
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring needs an odd number of stages from 3, not {stages}")
    slices = [ENABLE]
    for _ in range(stages - 1):
        if load:
            slices.append(load)
        slices.append(inverter)
    last = len(slices) - 1
    if load:
        slices.append(load)
    slices.append(BUFFER)

    links = []
    for index in range(len(slices) - 1):
        links.append((Pin(index, RING_PINS[slices[index]][1]), Pin(index + 1, RING_PINS[slices[index + 1]][0])))
    back = (Pin(last, RING_PINS[inverter][1]), Pin(0, RING_PINS[ENABLE][0]))
    ports = {"EN": Pin(0, "EN"), "OUT": Pin(len(slices) - 1, "Y")}
    return Array(name, slices, links, back, ports)


ARRAYS = {array.name: array for array in (
    ring("ring7_bicmos",   "bicmos_inv",  7,  LOAD),
    ring("ring7_cmos",     "cmos_inv",    7,  LOAD),
    ring("ring27_bicmos",  "bicmos_inv",  27),
    ring("ring27_cmos",    "cmos_inv",    27),
)}

PORTS = ("EN", "OUT", "VDD", "VSS")
