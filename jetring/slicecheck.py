# ----------------------------------------------------------------------------
# slicecheck.py   slice template checks on drawn row cells
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import template
from .slices import SLICES
from .layers import BOUNDARY, kit_layers, layer
from .rules import RULES

DBU           = 0.001
RING_INPUTS   = ("A", "EN", "CK", "MC")
RING_OUTPUTS  = ("Y", "Q")
RAILS         = {"VSS": template.vss_rail, "VDD": template.vdd_rail}
EDGES         = ("left", "bottom", "right", "top")
SIDES         = ("left", "right")
SLOT_SIDES    = {"input": "left", "output": "right"}

# Inner metal: edges checked, narrow inset, wide inset and the wide-line rule.
# At the top and bottom the rails cover the Metal1 margins.
METAL_INSETS = (
    ("Metal1", SIDES, template.METAL1_INSET, template.METAL1_WIDE_INSET, RULES["M1.e"]),
    ("Metal2", EDGES, template.METAL2_INSET, template.METAL2_WIDE_INSET, RULES["M2.e"]),
    ("Metal3", EDGES, template.METAL3_INSET, template.METAL3_WIDE_INSET, RULES["M3.e"]),
    ("Metal4", EDGES, template.METAL4_INSET, template.METAL4_WIDE_INSET, RULES["M4.e"]),
    ("Metal5", EDGES, template.METAL5_INSET, template.METAL5_WIDE_INSET, RULES["M5.e"]),
)

# Layers above Metal5, which have no wide-line rule, and their inset
TOP_INSETS = (
    ("TopMetal1", template.TOP_METAL1_INSET),
    ("MIM",       template.MIM_INSET),
    ("TopVia1",   template.TOP_VIA1_INSET),
    ("Vmim",      template.TOP_VIA1_INSET),
)

# Conductors from an NWell to the VDD rail, in order
TIE_PATH      = ("NWell", "NWellTie", "Cont", "Metal1", "Via1", "Metal2")


class SliceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading a slice
# ----------------------------------------------------------------------------

class Slice:
    """The outline, layers and labelled pins of a drawn cell, in nanometres."""

    def __init__(self, cell, ports=None):
        self.cell = cell
        self.layout = cell.layout()
        if abs(self.layout.dbu - DBU) > 1e-9:
            raise SliceError(f"{cell.name}: the database unit is {self.layout.dbu} um, not {DBU} um")
        if ports is None:
            if cell.name not in SLICES:
                raise SliceError(f"{cell.name} is no cell of jetring.slices, so its ports are unknown")
            ports = SLICES[cell.name].PORTS
        self.ports = tuple(dict.fromkeys(tuple(RAILS) + tuple(ports)))
        self.outline = self.find_outline()
        self.width = self.outline.width()
        self.pins = {port: self.find_pin(port) for port in self.ports}
        self.labelled = {port: self.labelled_pin(port) for port in self.ports if port not in RAILS}

    def region(self, name, purpose="drawing"):
        index = self.layout.find_layer(*layer(name, purpose))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name, purpose):
        index = self.layout.find_layer(*layer(name, purpose))
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def find_outline(self):
        boundary = self.region(*BOUNDARY)
        if boundary.is_empty():
            raise SliceError(f"{self.cell.name}: there is no prBoundary boundary")
        if boundary.count() != 1 or not boundary.is_box():
            raise SliceError(f"{self.cell.name}: the prBoundary boundary is not one box")
        outline = boundary.bbox()
        if outline.p1 != db.Point(0, 0):
            raise SliceError(f"{self.cell.name}: the prBoundary boundary starts at {outline.p1}, not at the origin")
        return outline

    def find_pin(self, port):
        if port not in tuple(RAILS) + RING_INPUTS + RING_OUTPUTS:
            raise SliceError(f"{self.cell.name}: the template has no place for the port {port}")
        metal = pin_metal(port)
        labels = self.texts(metal, "text").with_text(port, False)
        if labels.is_empty():
            raise SliceError(f"{self.cell.name}: no {metal} label names the port {port}")
        shapes = self.region(metal, "pin").interacting(labels).merged()
        if shapes.is_empty():
            raise SliceError(f"{self.cell.name}: the {port} label lies on no {metal} pin shape")
        return shapes

    def labelled_pin(self, port):
        """The pin shapes under the port's label alone, without pins of other ports that touch them."""
        metal = pin_metal(port)
        shapes = self.region(metal, "pin")
        shapes.merged_semantics = False
        return shapes.interacting(self.texts(metal, "text").with_text(port, False)).merged()

    def pin_region(self, metal):
        taken = db.Region()
        for port, shapes in self.pins.items():
            if pin_metal(port) == metal:
                taken += shapes
        return taken.merged()

    def layer_name(self, index):
        info = self.layout.get_info(index)
        for name, source in kit_layers().items():
            if source == (info.layer, info.datatype):
                return name
        return f"{info.layer}/{info.datatype}"


def pin_metal(port):
    return "Metal1" if port in RAILS else "Metal2"


def room(box, outline, edge):
    return {"left":   box.left - outline.left,
            "bottom": box.bottom - outline.bottom,
            "right":  outline.right - box.right,
            "top":    outline.top - box.top}[edge]


def inset(drawn, what, region, edges, limit):
    """What lies closer than limit to any of the named edges, by its nearest shape."""
    if region.is_empty():
        return []
    box = region.bbox()
    return [f"{what} lies {room(box, drawn.outline, edge)} nm inside the {edge} edge, less than {limit} nm"
            for edge in edges if room(box, drawn.outline, edge) < limit]


# ----------------------------------------------------------------------------
# Outline and insets
# ----------------------------------------------------------------------------

def site_fit(drawn):
    found = []
    try:
        template.check_width(drawn.width)
    except ValueError as error:
        found.append(str(error))
    if drawn.outline.height() != template.HEIGHT:
        found.append(f"slice height {drawn.outline.height()} nm differs from the site height {template.HEIGHT} nm")
    return found


def well_inset(drawn):
    n_activ = drawn.region("Activ") - drawn.region("pSD")
    return (inset(drawn, "NWell", drawn.region("NWell"), EDGES, template.EDGE_INSET)
            + inset(drawn, "N+Activ", n_activ, EDGES, template.EDGE_INSET))


def implant_inset(drawn):
    return inset(drawn, "pSD", drawn.region("pSD"), EDGES, template.PSD_INSET)


def gate_inset(drawn):
    return inset(drawn, "GatPoly", drawn.region("GatPoly"), EDGES, template.GATE_INSET)


def trans_inset(drawn):
    return inset(drawn, "TRANS", drawn.region("TRANS"), EDGES, template.TRANS_INSET)


def margin(drawn, region, edge, limit):
    """The part of region closer than limit to an edge, or beyond it."""
    reach = region.bbox() + drawn.outline
    outline = drawn.outline
    band = {"left":   db.Box(reach.left, reach.bottom, outline.left + limit, reach.top),
            "bottom": db.Box(reach.left, reach.bottom, reach.right, outline.bottom + limit),
            "right":  db.Box(outline.right - limit, reach.bottom, reach.right, reach.top),
            "top":    db.Box(reach.left, outline.top - limit, reach.right, reach.top)}[edge]
    return (region & db.Region(band)).merged()


def wide_inset(drawn, what, wide, edges, limit, rule):
    """Wide parts closer than limit to an edge over a run longer than the rule's, by the nearest part."""
    found = []
    for edge in edges:
        near = []
        for polygon in margin(drawn, wide, edge, limit).each():
            box = polygon.bbox()
            run = box.height() if edge in SIDES else box.width()
            if run > rule.run:
                near.append((room(box, drawn.outline, edge), run))
        if near:
            distance, run = min(near)
            found.append(f"{what} lies {distance} nm inside the {edge} edge over a run of {run} nm, "
                         f"less than {limit} nm")
    return found


def metal_inset(drawn):
    found = []
    for metal, edges, limit, wide_limit, rule in METAL_INSETS:
        drawn_metal = drawn.region(metal)
        inner = drawn_metal - drawn.pin_region(metal)
        found += inset(drawn, f"inner {metal}", inner, edges, limit)

        # The kit's deck finds wide parts by the same opening
        half = rule.wider // 2
        wide = drawn_metal.merged().sized(-half).sized(half) & inner
        found += wide_inset(drawn, f"wide inner {metal}", wide, edges, wide_limit, rule)
    return found


def top_inset(drawn):
    return [violation for name, limit in TOP_INSETS
            for violation in inset(drawn, name, drawn.region(name), EDGES, limit)]


def link_band(drawn):
    """Metal3 in the band of the tiler's link tracks."""
    found = (drawn.region("Metal3") & db.Region(template.link_band(drawn.width))).merged()
    if found.is_empty():
        return []
    box = found.bbox()
    return [f"Metal3 lies in the link band at x = {box.left}..{box.right} nm, y = {box.bottom}..{box.top} nm"]


def outline_reach(drawn):
    found = []
    outline = drawn.outline
    rail_boxes = db.Region(template.vss_rail(drawn.width)) + db.Region(template.vdd_rail(drawn.width))
    rail_layers = {layer("Metal1", purpose) for purpose in ("drawing", "pin")}
    for index in drawn.layout.layer_indexes():
        info = drawn.layout.get_info(index)
        source = (info.layer, info.datatype)
        if source == layer(*BOUNDARY):
            continue
        name = drawn.layer_name(index)

        # Shapes
        outside = db.Region(drawn.cell.begin_shapes_rec(index)) - db.Region(outline)
        if source in rail_layers:
            outside -= rail_boxes
        if not outside.is_empty():
            box = outside.bbox()
            reach = {"left":   outline.left - box.left,
                     "bottom": outline.bottom - box.bottom,
                     "right":  box.right - outline.right,
                     "top":    box.top - outline.top}
            found += [f"{name} reaches {reach[edge]} nm beyond the {edge} edge"
                      for edge in EDGES if reach[edge] > 0]

        # Labels
        for text in db.Texts(drawn.cell.begin_shapes_rec(index)).each():
            if not outline.contains(text.position()):
                found.append(f"the label {text.string} on {name} lies outside the outline")
    return found


# ----------------------------------------------------------------------------
# Rails and pins
# ----------------------------------------------------------------------------

def rails(drawn):
    found = []
    metal1 = drawn.region("Metal1")
    for port, rail in RAILS.items():
        shapes = drawn.pins[port]
        expected = rail(drawn.width)
        box = shapes.bbox()
        if shapes.count() != 1 or not shapes.is_box():
            found.append(f"the {port} rail is not one box")
        elif box != expected:
            found.append(f"the {port} rail spans y = {box.bottom}..{box.top} nm and x = {box.left}..{box.right} nm, "
                         f"not y = {expected.bottom}..{expected.top} nm and x = {expected.left}..{expected.right} nm")
        if not (shapes - metal1).is_empty():
            found.append(f"drawn Metal1 leaves part of the {port} rail pin bare")
    return found


def slot_of(slots, box):
    """Index of the slot whose span box fills exactly, or None."""
    for index, slot in enumerate(slots):
        if (box.left, box.right) == (slot.left, slot.right):
            return index
    return None


def ring_pins(drawn):
    found = []
    taken = {}
    try:
        slots = {kind: template.pin_slots(drawn.width, side) for kind, side in SLOT_SIDES.items()}
    except ValueError:
        slots = None
    signals = [port for port in drawn.ports if port not in RAILS]
    for port in signals:
        shapes = drawn.labelled[port]
        box = shapes.bbox()

        # Pins of other ports that touch this one are left to crowded_slots
        others = [other for other in signals if other != port
                  and not drawn.labelled[other].interacting(drawn.pins[port]).is_empty()]
        spare = not (drawn.pins[port] - shapes).is_empty() and not others
        if shapes.count() != 1 or not shapes.is_box() or spare:
            found.append(f"pin {port} is not one box")
            continue
        if (box.bottom, box.top) != (template.TRACK_BOTTOM, template.TRACK_TOP):
            found.append(f"pin {port} spans y = {box.bottom}..{box.top} nm, "
                         f"off the ring track at y = {template.TRACK_BOTTOM}..{template.TRACK_TOP} nm")

        # Slot, unless site_fit already refuses the width
        if slots is None:
            continue
        kind, other = ("input", "output") if port in RING_INPUTS else ("output", "input")
        index, wrong = slot_of(slots[kind], box), slot_of(slots[other], box)
        if index is not None:
            taken.setdefault((kind, index), []).append(port)
        elif wrong is not None:
            found.append(f"{kind} {port} lies in {other} slot {wrong}")
        else:
            found.append(f"pin {port} spans x = {box.left}..{box.right} nm, which is no {kind} slot")
    return found + shared_slots(taken) + crowded_slots(drawn, taken) + slot_metal(drawn, taken)


def shared_slots(taken):
    return [f"pins {' and '.join(ports)} share {kind} slot {index}"
            for (kind, index), ports in sorted(taken.items()) if len(ports) > 1]


def crowded_slots(drawn, taken):
    """Input and output slots in use that overlap or come closer than M2.b."""
    found = []
    inputs = sorted(index for kind, index in taken if kind == "input")
    outputs = sorted(index for kind, index in taken if kind == "output")
    for first in inputs:
        for last in outputs:
            left = template.pin_slot(drawn.width, SLOT_SIDES["input"], first)
            right = template.pin_slot(drawn.width, SLOT_SIDES["output"], last)
            if right.left - left.right < template.TRACK_SPACE:
                found.append(f"input slot {first} at x = {left.left}..{left.right} nm and output slot {last} "
                             f"at x = {right.left}..{right.right} nm lie closer than {template.TRACK_SPACE} nm")
    return found


def slot_metal(drawn, taken):
    """Metal2 joined to a pin stays within the pin's slot inside the Metal2 band."""
    found = []
    metal2 = drawn.region("Metal2").merged()
    band = db.Region(template.track_band(drawn.width))
    for (kind, index), ports in sorted(taken.items()):
        slot = template.pin_slot(drawn.width, SLOT_SIDES[kind], index)
        for port in ports:
            reach = (metal2.interacting(drawn.pins[port]) & band).bbox()
            if reach.left < slot.left or reach.right > slot.right:
                found.append(f"Metal2 joined to pin {port} spans x = {reach.left}..{reach.right} nm, "
                             f"beyond its slot at x = {slot.left}..{slot.right} nm")
    return found


# ----------------------------------------------------------------------------
# NWell ties
# ----------------------------------------------------------------------------

def tie_conductors(drawn):
    """Flat regions of the tie path; an NWell tie is N+ Activ in NWell, outside pSD and GatPoly."""
    regions = {name: drawn.region(name) for name in TIE_PATH if name != "NWellTie"}
    n_activ = drawn.region("Activ") - drawn.region("pSD") - drawn.region("GatPoly")
    regions["NWellTie"] = n_activ & regions["NWell"]
    return regions


def vdd_nwell(drawn, regions):
    """NWell joined to the VDD rail along the tie path."""
    extractor = db.LayoutToNetlist(drawn.cell.name, DBU)
    for name in TIE_PATH:
        extractor.register(regions[name], name)
        extractor.connect(regions[name])
    for lower, upper in zip(TIE_PATH, TIE_PATH[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    joined = db.Region()
    rail = drawn.pins["VDD"]
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            if not extractor.shapes_of_net(net, regions["Metal1"], True).interacting(rail).is_empty():
                joined += extractor.shapes_of_net(net, regions["NWell"], True)
    return joined


def nwell_ties(drawn):
    found = []
    regions = tie_conductors(drawn)
    wells = regions["NWell"].merged()
    if wells.is_empty():
        return found
    joined = vdd_nwell(drawn, regions)
    for well in sorted(wells.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        island = db.Region(well)
        if (island - joined).is_empty():
            continue
        box = well.bbox()
        place = f"the NWell at x = {box.left}..{box.right} nm, y = {box.bottom}..{box.top} nm"
        if island.interacting(regions["NWellTie"]).is_empty():
            found.append(f"{place} holds no NWell tie")
        else:
            found.append(f"{place} holds no NWell tie joined to the VDD rail")
    return found


CHECKS = (site_fit, rails, ring_pins, well_inset, implant_inset, gate_inset, trans_inset, metal_inset, top_inset,
          link_band, nwell_ties, outline_reach)


def check(cell, ports=None):
    """Template violations of a slice; ports default to those of the jetring cell of that name."""
    drawn = Slice(cell, ports)
    return [violation for rule in CHECKS for violation in rule(drawn)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def load(folder, name):
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise SliceError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SliceError(f"{path} can't be read: {error}") from error
    if layout.cell(name) is None:
        raise SliceError(f"{path} holds no cell {name}")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.slicecheck")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    args = parser.parse_args(argv)
    status = 0
    for name, module in SLICES.items():
        try:
            layout = load(args.gds, name)
            violations = check(layout.cell(name), module.PORTS)
        except SliceError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 2
            continue
        for violation in violations:
            print(f"{name}: {violation}")
        if violations:
            status = max(status, 1)
        else:
            print(f"{name}: meets the slice template")
    return status


if __name__ == "__main__":
    sys.exit(main())
