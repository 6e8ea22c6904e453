# ----------------------------------------------------------------------------
# rings.py   folded ring oscillator arrays of slices
# ----------------------------------------------------------------------------

from .tiler import Array, Pin

BUFFER        = "cmos_inv"
LOAD          = "cap_load"

# Ring input and output pin of each slice on the track; a load passes the node on
RING_PINS = {
    "ring_en":     ("A", "Y"),
    "bicmos_en":   ("A", "Y"),
    "cmos_inv":    ("A", "Y"),
    "bicmos_inv":  ("A", "Y"),
    "cap_load":    ("A", "A"),
}


def folded(stages):
    """Stage numbers along the row, 0, N - 1, 1, N - 2, 2 and on, ending with the middle stage."""
    order, low, high = [], 0, stages - 1
    while low <= high:
        order.append(low)
        low += 1
        if low <= high:
            order.append(high)
            high -= 1
    return order


def middle(stages):
    """The stage at the turn of the fold, whose output the buffer taps."""
    return (stages - 1) // 2


def ring(name, enable, inverter, stages, load=None):
    """An enable stage, stages - 1 inverters, a load on every stage node if given, and a cmos_inv buffer.

    The stages of the first half run left to right and those of the second
    half, mirrored, right to left between them. A stage's load sits on its
    output side, so each node's track link crosses its own load and one stage
    with its load of the other half, on the Metal3 track of its direction.
    """
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring needs an odd number of stages from 3, not {stages}")
    turn = middle(stages)

    # Slices
    slices, mirrored, stage_at, load_at = [], set(), {}, {}
    for stage in folded(stages):
        parts = [("stage", enable if stage == 0 else inverter)]
        if load:
            parts.append(("load", load))
        if stage > turn:
            parts.reverse()
        for part, slice_name in parts:
            if stage > turn:
                mirrored.add(len(slices))
            (stage_at if part == "stage" else load_at)[stage] = len(slices)
            slices.append(slice_name)
    buffer = len(slices)
    slices.append(BUFFER)

    def output(stage):
        return Pin(stage_at[stage], RING_PINS[slices[stage_at[stage]]][1])

    def ring_input(stage):
        return Pin(stage_at[stage], RING_PINS[slices[stage_at[stage]]][0])

    # Links of each stage's output node
    links = []
    for stage in range(stages):
        source = output(stage)
        if load:
            load_pin = Pin(load_at[stage], RING_PINS[load][0])
            links.append((source, load_pin))
            if stage != turn:
                source = load_pin
        links.append((source, ring_input((stage + 1) % stages)))
        if stage == turn:
            tap = Pin(load_at[stage], RING_PINS[load][0]) if load else output(stage)
            links.append((tap, Pin(buffer, RING_PINS[BUFFER][0])))

    ports = {"EN": Pin(stage_at[0], "EN"), "OUT": Pin(buffer, RING_PINS[BUFFER][1])}
    return Array(name, slices, links, ports, frozenset(mirrored))


ARRAYS = {array.name: array for array in (
    ring("ring7_bicmos",   "bicmos_en",  "bicmos_inv",  7,  LOAD),
    ring("ring7_cmos",     "ring_en",    "cmos_inv",    7,  LOAD),
    ring("ring27_bicmos",  "bicmos_en",  "bicmos_inv",  27),
    ring("ring27_cmos",    "ring_en",    "cmos_inv",    27),
)}

PORTS = ("EN", "OUT", "VDD", "VSS")
